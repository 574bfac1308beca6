# sw_tapcap closes the wells at both ends of every row. The slices and the
# kit's cells tie their own wells, so no tap is placed inside a row.
cut_rows -endcap_master sw_tapcap
place_endcaps -left_edge sw_tapcap -right_edge sw_tapcap

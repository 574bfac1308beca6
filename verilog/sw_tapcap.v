// sw_tapcap: well and substrate ties, no logic
`timescale 1ns/10ps
`celldefine
module sw_tapcap ();
endmodule
`endcelldefine

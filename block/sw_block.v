// One five-stage ring of each stage kind, observed through kit buffers.
// Stage i takes F from stage i-1 and R from stage i+1.

module sw_block (
    input  rst,
    output c_out,
    output l_out,
    output r_out,
    output s_out
);

  wire c0, c1, c2, c3, c4;
  wire l0, l1, l2, l3, l4;
  wire r0, r1, r2, r3, r4;
  wire s0, s1, s2, s3, s4;
  wire load_high, load_low;

  // C-element ring
  sw_cstage c_stage0 (.F(c4), .R(c1), .Y(c0));
  sw_cstage c_stage1 (.F(c0), .R(c2), .Y(c1));
  sw_cstage c_stage2 (.F(c1), .R(c3), .Y(c2));
  sw_cstage c_stage3 (.F(c2), .R(c4), .Y(c3));
  sw_cstage c_stage4 (.F(c3), .R(c0), .Y(c4));

  // NOR-Left ring
  sw_norl l_stage0 (.F(l4), .R(l1), .Y(l0), .KS(), .KZ());
  sw_norl l_stage1 (.F(l0), .R(l2), .Y(l1), .KS(), .KZ());
  sw_norl l_stage2 (.F(l1), .R(l3), .Y(l2), .KS(), .KZ());
  sw_norl l_stage3 (.F(l2), .R(l4), .Y(l3), .KS(), .KZ());
  sw_norl l_stage4 (.F(l3), .R(l0), .Y(l4), .KS(), .KZ());

  // NOR-Right ring
  sw_norr r_stage0 (.F(r4), .R(r1), .Y(r0), .KS(), .KZ());
  sw_norr r_stage1 (.F(r0), .R(r2), .Y(r1), .KS(), .KZ());
  sw_norr r_stage2 (.F(r1), .R(r3), .Y(r2), .KS(), .KZ());
  sw_norr r_stage3 (.F(r2), .R(r4), .Y(r3), .KS(), .KZ());
  sw_norr r_stage4 (.F(r3), .R(r0), .Y(r4), .KS(), .KZ());

  // Reset-loadable ring. RST high loads 1 0 1 0 0, one token, where stage 3
  // equals stage 4.
  sg13g2_tiehi s_load_high (.L_HI(load_high));
  sg13g2_tielo s_load_low (.L_LO(load_low));
  sw_rstage s_stage0 (.F(s4), .R(s1), .Y(s0), .KS(), .KZ(), .RST(rst), .LD(load_high));
  sw_rstage s_stage1 (.F(s0), .R(s2), .Y(s1), .KS(), .KZ(), .RST(rst), .LD(load_low));
  sw_rstage s_stage2 (.F(s1), .R(s3), .Y(s2), .KS(), .KZ(), .RST(rst), .LD(load_high));
  sw_rstage s_stage3 (.F(s2), .R(s4), .Y(s3), .KS(), .KZ(), .RST(rst), .LD(load_low));
  sw_rstage s_stage4 (.F(s3), .R(s0), .Y(s4), .KS(), .KZ(), .RST(rst), .LD(load_low));

  // observation
  sg13g2_buf_1 c_observe (.A(c0), .X(c_out));
  sg13g2_buf_1 l_observe (.A(l0), .X(l_out));
  sg13g2_buf_1 r_observe (.A(r0), .X(r_out));
  sg13g2_buf_1 s_observe (.A(s0), .X(s_out));

endmodule

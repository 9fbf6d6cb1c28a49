// grims12t_ctrl, growing with the library: two chains of 10 grims12t_inv_1
// (each chain's stage-5 output is also a port), a shift chain of four
// grims12t_sdff_1 that captures the chains' outputs or shifts scan data, and
// a grims12t_sedff_1 that registers the load enable at the chain's end.
// Supplies are not ports here: pdngen joins VPWR/VPB and VGND/VNB globally.
module grims12t_ctrl (
  input  wire clk,
  input  wire scan_en,
  input  wire scan_in,
  input  wire in_a,
  input  wire in_b,
  input  wire load_req,
  input  wire load_upd,
  output wire mid_a,
  output wire mid_b,
  output wire out_a,
  output wire out_b,
  output wire [3:0] q,
  output wire load_en
);

  // chain a: in_a -> 5 inverters -> mid_a -> 5 inverters -> out_a
  wire a_n1, a_n2, a_n3, a_n4, a_n6, a_n7, a_n8, a_n9;
  grims12t_inv_1 a_inv0 (.A(in_a), .Y(a_n1));
  grims12t_inv_1 a_inv1 (.A(a_n1), .Y(a_n2));
  grims12t_inv_1 a_inv2 (.A(a_n2), .Y(a_n3));
  grims12t_inv_1 a_inv3 (.A(a_n3), .Y(a_n4));
  grims12t_inv_1 a_inv4 (.A(a_n4), .Y(mid_a));
  grims12t_inv_1 a_inv5 (.A(mid_a), .Y(a_n6));
  grims12t_inv_1 a_inv6 (.A(a_n6), .Y(a_n7));
  grims12t_inv_1 a_inv7 (.A(a_n7), .Y(a_n8));
  grims12t_inv_1 a_inv8 (.A(a_n8), .Y(a_n9));
  grims12t_inv_1 a_inv9 (.A(a_n9), .Y(out_a));

  // chain b: in_b -> 5 inverters -> mid_b -> 5 inverters -> out_b
  wire b_n1, b_n2, b_n3, b_n4, b_n6, b_n7, b_n8, b_n9;
  grims12t_inv_1 b_inv0 (.A(in_b), .Y(b_n1));
  grims12t_inv_1 b_inv1 (.A(b_n1), .Y(b_n2));
  grims12t_inv_1 b_inv2 (.A(b_n2), .Y(b_n3));
  grims12t_inv_1 b_inv3 (.A(b_n3), .Y(b_n4));
  grims12t_inv_1 b_inv4 (.A(b_n4), .Y(mid_b));
  grims12t_inv_1 b_inv5 (.A(mid_b), .Y(b_n6));
  grims12t_inv_1 b_inv6 (.A(b_n6), .Y(b_n7));
  grims12t_inv_1 b_inv7 (.A(b_n7), .Y(b_n8));
  grims12t_inv_1 b_inv8 (.A(b_n8), .Y(b_n9));
  grims12t_inv_1 b_inv9 (.A(b_n9), .Y(out_b));

  // shift chain: q[i] <= scan_en ? q[i-1] : (chain outputs), scan_in first
  grims12t_sdff_1 ff0 (.CLK(clk), .D(mid_a), .SE(scan_en), .SI(scan_in), .Q(q[0]));
  grims12t_sdff_1 ff1 (.CLK(clk), .D(out_a), .SE(scan_en), .SI(q[0]),    .Q(q[1]));
  grims12t_sdff_1 ff2 (.CLK(clk), .D(mid_b), .SE(scan_en), .SI(q[1]),    .Q(q[2]));
  grims12t_sdff_1 ff3 (.CLK(clk), .D(out_b), .SE(scan_en), .SI(q[2]),    .Q(q[3]));

  // load enable: takes load_req while load_upd is high, else holds; last in the scan chain
  grims12t_sedff_1 le (.CLK(clk), .D(load_req), .DE(load_upd), .SE(scan_en), .SI(q[3]), .Q(load_en));

endmodule

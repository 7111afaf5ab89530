`timescale 1ns/1ps
// tusring_cosim: the control logic tusring_ctrl behind one input and one output vector, for
// ngspice's d_cosim (Icarus, simulation="ivlng"); the model's logic.sp lists the bits in
// this order, MSB first. Nothing else: every port passes straight through.
module tusring_cosim (
  input  wire [16:0] din,   // {clk_l, rst_n, divclk, act, cmp, addr[2:0], wdata[7:0], we}
  output wire [24:0] dout   // {rdata[7:0], band[4:0], nsel[1:0], gm[2:0], en_ring, en_ss,
                            //  en_fll, preset, act_clr, lock, flag}
);
  tusring_ctrl u_ctrl (
    .clk_l(din[16]), .rst_n(din[15]), .divclk(din[14]), .act(din[13]), .cmp(din[12]),
    .addr(din[11:9]), .wdata(din[8:1]), .we(din[0]),
    .rdata(dout[24:17]), .band(dout[16:12]), .nsel(dout[11:10]), .gm(dout[9:7]),
    .en_ring(dout[6]), .en_ss(dout[5]), .en_fll(dout[4]), .preset(dout[3]),
    .act_clr(dout[2]), .lock(dout[1]), .flag(dout[0]));
endmodule

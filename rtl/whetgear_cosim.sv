`timescale 1ns / 1ps

// vlnggen reorders the ports of the top, so every input is packed into din and
// the outputs into dout and lines, each from its top bit in a d_cosim instance.
// vlnggen takes no port over 64 bits, and Verilator lists the 32-bit dout
// ahead of the 64-bit lines whatever their order here.
module whetgear_cosim (
  input  logic [25:0] din,
  output logic [26:0] dout,
  output logic [56:0] lines
);

  logic [5:0]  band;
  logic [11:0] fine;
  logic [2:0]  ratio;
  logic        en, lock, cal_fail, flag;
  logic [1:0]  gear;
  logic [30:0] seg;
  logic [6:0]  bitn;
  logic [3:0]  ba, bb, bc, bd;
  logic [2:0]  bt;

  whetgear_ctrl ctrl (
    .ref_clk  (din[0]),
    .rst_n    (din[1]),
    .early    (din[2]),
    .tap32    (din[3]),
    .bias_ok  (din[4]),
    .reg_we   (din[5]),
    .reg_addr (din[9:6]),
    .reg_wdata(din[25:10]),
    .band     (band),
    .fine     (fine),
    .seg      (seg),
    .bitn     (bitn),
    .ba       (ba),
    .bb       (bb),
    .bc       (bc),
    .bd       (bd),
    .bt       (bt),
    .ratio    (ratio),
    .en       (en),
    .lock     (lock),
    .gear     (gear),
    .cal_fail (cal_fail),
    .flag     (flag)
  );

  assign dout  = {flag, cal_fail, gear, lock, en, ratio, fine, band};
  assign lines = {bt, bd, bc, bb, ba, seg, bitn};

endmodule

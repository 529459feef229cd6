`timescale 1ns / 1ps

// vlnggen reorders the ports of the top, so the inputs are packed into din and
// the outputs into dout, lines and seg_lines. ngspice's shim tests an output bit
// with an int shift (1 << i), which reads bit 31 and above wrongly, so no port
// may be wider than 31 bits. Verilator keeps the declaration order of ports that
// share a container, so a d_cosim instance lists dout from bit 26, lines from
// bit 25 and seg_lines from bit 30, 84 outputs in all.
module whetgear_cosim (
  input  logic [25:0] din,
  output logic [26:0] dout,
  output logic [25:0] lines,
  output logic [30:0] seg_lines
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

  assign dout = {flag, cal_fail, gear, lock, en, ratio, fine, band};
  assign lines = {bt, bd, bc, bb, ba, bitn};
  assign seg_lines = seg;

endmodule

`timescale 1ns / 1ps

// vlnggen reorders the ports of the top, so every input is packed into din and
// every output into dout, and a d_cosim instance lists each from its top bit
module whetgear_cosim (
  input  logic [25:0] din,
  output logic [26:0] dout
);

  logic [5:0]  band;
  logic [11:0] fine;
  logic [2:0]  ratio;
  logic        en, lock, cal_fail, flag;
  logic [1:0]  gear;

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
    .ratio    (ratio),
    .en       (en),
    .lock     (lock),
    .gear     (gear),
    .cal_fail (cal_fail),
    .flag     (flag)
  );

  assign dout = {flag, cal_fail, gear, lock, en, ratio, fine, band};

endmodule

`timescale 1ns / 1ps

// the balance is early minus late signs over a window, and a slipping loop can
// hold it at zero, so each window must also hold enough sign changes. The
// monitor's flag never delays lock, but lock is not held or taken while it is up.
module whetgear_lock #(
  parameter int ACQUIRE_CYCLES  = 32,
  parameter int ACQUIRE_BALANCE = 16,
  parameter int ACQUIRE_CHANGES = 6,
  parameter int HOLD_CYCLES     = 128,
  parameter int HOLD_BALANCE    = 64,
  parameter int HOLD_CHANGES    = 16
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic early,
  input  logic tracking,
  input  logic flag,
  output logic lock
);

  localparam int ABITS = $clog2(ACQUIRE_CYCLES + 1);
  localparam int HBITS = $clog2(HOLD_CYCLES + 1);

  localparam logic [ABITS-1:0] ACQUIRE_LOW  = ABITS'((ACQUIRE_CYCLES - ACQUIRE_BALANCE) / 2);
  localparam logic [ABITS-1:0] ACQUIRE_HIGH = ABITS'((ACQUIRE_CYCLES + ACQUIRE_BALANCE) / 2);
  localparam logic [HBITS-1:0] HOLD_LAST    = HBITS'(HOLD_CYCLES - 1);
  localparam logic [HBITS-1:0] HOLD_LOW     = HBITS'((HOLD_CYCLES - HOLD_BALANCE) / 2);
  localparam logic [HBITS-1:0] HOLD_HIGH    = HBITS'((HOLD_CYCLES + HOLD_BALANCE) / 2);

  logic                      last_early, valid, changed;

  // acquire: a sliding window, so lock is asserted at the edge that completes the
  // first balanced one
  logic [ACQUIRE_CYCLES-1:0] early_history, change_history;
  logic [ABITS-1:0]          filled, early_window, change_window;
  logic [ABITS-1:0]          early_window_next, change_window_next;
  logic                      acquire_ok;

  // hold: consecutive windows from the cycle that asserted lock
  logic [HBITS-1:0]          count, early_count, change_count;
  logic [HBITS-1:0]          early_total, change_total;
  logic                      hold_ok;

  assign changed = valid && early != last_early;

  assign early_window_next  = early_window + ABITS'(early)
                              - ABITS'(early_history[ACQUIRE_CYCLES-1]);
  assign change_window_next = change_window + ABITS'(changed)
                              - ABITS'(change_history[ACQUIRE_CYCLES-1]);
  // the window that ends with this edge's sign
  assign acquire_ok = filled >= ABITS'(ACQUIRE_CYCLES - 1)
                      && early_window_next >= ACQUIRE_LOW && early_window_next <= ACQUIRE_HIGH
                      && change_window_next >= ABITS'(ACQUIRE_CHANGES);

  assign early_total  = early_count + HBITS'(early);
  assign change_total = change_count + HBITS'(changed);
  assign hold_ok = early_total >= HOLD_LOW && early_total <= HOLD_HIGH
                   && change_total >= HBITS'(HOLD_CHANGES);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock           <= 1'b0;
      last_early     <= 1'b0;
      valid          <= 1'b0;
      early_history  <= '0;
      change_history <= '0;
      filled         <= '0;
      early_window   <= '0;
      change_window  <= '0;
      count          <= '0;
      early_count    <= '0;
      change_count   <= '0;
    end else if (!tracking) begin
      lock           <= 1'b0;
      valid          <= 1'b0;
      early_history  <= '0;
      change_history <= '0;
      filled         <= '0;
      early_window   <= '0;
      change_window  <= '0;
      count          <= '0;
      early_count    <= '0;
      change_count   <= '0;
    end else begin
      last_early     <= early;
      valid          <= 1'b1;
      early_history  <= {early_history[ACQUIRE_CYCLES-2:0], early};
      change_history <= {change_history[ACQUIRE_CYCLES-2:0], changed};
      early_window   <= early_window_next;
      change_window  <= change_window_next;
      if (filled != ABITS'(ACQUIRE_CYCLES))
        filled <= filled + 1'b1;

      if (!lock || flag) begin
        lock         <= acquire_ok && !flag;
        count        <= '0;
        early_count  <= '0;
        change_count <= '0;
      end else if (count == HOLD_LAST) begin
        lock         <= hold_ok;
        count        <= '0;
        early_count  <= '0;
        change_count <= '0;
      end else begin
        count        <= count + 1'b1;
        early_count  <= early_total;
        change_count <= change_total;
      end
    end
  end

endmodule

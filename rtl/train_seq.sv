`timescale 1ps/1ps
// Training sequencer: steps 1 to 4 on command, each with a time-out and a cause.
module train_seq (
  input  wire              clkw,
  input  wire              rst_n,
  input  wire              run,
  input  wire              cmd_start,
  input  wire [2:0]        cmd_val,
  input  wire              cmd_abort,
  input  wire [15:0]       to_step1,
  input  wire [15:0]       to_step2,
  input  wire [15:0]       to_step3,
  input  wire [15:0]       to_step4,
  input  wire [15:0]       step2_cfg,
  input  wire [15:0]       step2_lim,
  input  wire [31:0]       dword,
  input  wire [7:0]        dlev,
  input  wire signed [15:0] cdr_int,
  input  wire              off_ok,
  input  wire              off_fail,
  input  wire              bs_ok,
  input  wire              bs_limit,
  input  wire [15:0]       run_next,
  input  wire              word_err,
  output reg               busy,
  output reg               done,
  output reg               fail,
  output reg  [3:0]        cause,
  output reg  [2:0]        step,
  output reg               locked,
  output reg               boost_end,
  output reg               lost,
  output wire              cal_stop,
  output reg  [15:0]       causes,
  output reg               loop_on,
  output reg               dlev_on,
  output reg               cal
);
  localparam [3:0] C_NONE = 4'd0, C_TO1 = 4'd1, C_NOTQ = 4'd2, C_TO2 = 4'd3, C_FEW = 4'd4, C_TO3 = 4'd6,
                   C_TO4 = 4'd7, C_ABORT = 4'd8;

  reg  [19:0]        tcnt;
  reg  [10:0]        w_cnt;
  reg  [15:0]        w_valid;
  reg  [7:0]         w_dmin, w_dmax;
  reg  signed [15:0] w_imin, w_imax;
  reg                w_valid_ok;

  function automatic [5:0] popcount32(input [31:0] x);
    integer i;
    begin
      popcount32 = 6'd0;
      for (i = 0; i < 32; i = i + 1) popcount32 = popcount32 + {5'd0, x[i]};
    end
  endfunction

  wire        active  = busy && run;
  wire [15:0] to_sel  = (step == 3'd1) ? to_step1 : (step == 3'd2) ? to_step2 : (step == 3'd3) ? to_step3 : to_step4;
  wire        timeout = ({tcnt} == {to_sel, 4'd0} - 20'd1);

  // step 2's window
  wire [16:0]        vsum     = {1'b0, w_valid} + {11'd0, popcount32(dword)};
  wire [15:0]        valid_n  = vsum[16] ? 16'hFFFF : vsum[15:0];
  wire [7:0]         dmin_n   = (dlev < w_dmin) ? dlev : w_dmin;
  wire [7:0]         dmax_n   = (dlev > w_dmax) ? dlev : w_dmax;
  wire signed [15:0] imin_n   = (cdr_int < w_imin) ? cdr_int : w_imin;
  wire signed [15:0] imax_n   = (cdr_int > w_imax) ? cdr_int : w_imax;
  wire [10:0]        window   = {step2_cfg[15:8], 3'd0};
  wire               w_end    = (w_cnt == window - 11'd1);
  wire               vok_n    = (valid_n >= {4'd0, step2_cfg[7:0], 4'd0});
  wire signed [17:0] ispan    = {{2{imax_n[15]}}, imax_n} - {{2{imin_n[15]}}, imin_n};
  wire               settled  = vok_n && ((dmax_n - dmin_n) <= {4'd0, step2_lim[3:0]}) &&
                                (dmin_n >= {4'd0, step2_lim[7:4]}) &&
                                (ispan <= $signed({8'd0, step2_lim[15:8], 2'b00}));
  wire               vok_eff  = w_end ? vok_n : w_valid_ok;

  // the end of the running step, by its own logic
  reg       l_end, l_ok;
  reg [3:0] l_cause;
  always @(*) begin
    l_end = 1'b0; l_ok = 1'b0; l_cause = C_NONE;
    case (step)
      3'd1: if (off_ok) begin l_end = 1'b1; l_ok = 1'b1; end
            else if (off_fail) begin l_end = 1'b1; l_cause = C_NOTQ; end
            else if (timeout) begin l_end = 1'b1; l_cause = C_TO1; end
      3'd2: if (w_end && settled) begin l_end = 1'b1; l_ok = 1'b1; end
            else if (timeout) begin l_end = 1'b1; l_cause = vok_eff ? C_TO2 : C_FEW; end
      3'd3: if (bs_ok || bs_limit) begin l_end = 1'b1; l_ok = 1'b1; end
            else if (timeout) begin l_end = 1'b1; l_cause = C_TO3; end
      default: if (run_next >= 16'd256) begin l_end = 1'b1; l_ok = 1'b1; end
               else if (timeout) begin l_end = 1'b1; l_cause = C_TO4; end
    endcase
  end

  wire [3:0] nib = {1'b0, step} - 4'd1;   // this step's nibble in causes

  // step 1 stopped before its search ended: the trims go to their best code
  assign cal_stop = busy && (step == 3'd1) && (cmd_abort || (active && l_end && !l_ok && l_cause == C_TO1));

  // next state: the step's logic, then the host's command over it
  reg               busy_n, done_n, fail_n, locked_n, boost_end_n, lost_n, loop_on_n, dlev_on_n, w_valid_ok_n;
  reg [3:0]         cause_n;
  reg [2:0]         step_n;
  reg [15:0]        causes_n, w_valid_nx;
  reg [19:0]        tcnt_n;
  reg [10:0]        w_cnt_n;
  reg [7:0]         w_dmin_nx, w_dmax_nx;
  reg signed [15:0] w_imin_nx, w_imax_nx;
  always @(*) begin
    busy_n = busy; done_n = done; fail_n = fail; locked_n = locked; boost_end_n = boost_end; lost_n = lost;
    cause_n = cause; step_n = step;
    causes_n = causes; loop_on_n = loop_on; dlev_on_n = dlev_on; tcnt_n = tcnt;
    w_cnt_n = w_cnt; w_valid_nx = w_valid; w_dmin_nx = w_dmin; w_dmax_nx = w_dmax; w_imin_nx = w_imin;
    w_imax_nx = w_imax; w_valid_ok_n = w_valid_ok;
    if (active) begin
      tcnt_n = tcnt + 20'd1;
      if (step == 3'd2) begin
        if (w_end) begin
          w_valid_ok_n = vok_n;
          w_cnt_n = 11'd0; w_valid_nx = 16'd0;
          w_dmin_nx = 8'd255; w_dmax_nx = 8'd0; w_imin_nx = 16'sh7FFF; w_imax_nx = 16'sh8000;
        end else begin
          w_cnt_n = w_cnt + 11'd1; w_valid_nx = valid_n;
          w_dmin_nx = dmin_n; w_dmax_nx = dmax_n; w_imin_nx = imin_n; w_imax_nx = imax_n;
        end
      end
      if (l_end) begin
        busy_n = 1'b0; done_n = l_ok; fail_n = !l_ok; cause_n = l_cause;
        causes_n = causes & ~(16'hF << {nib, 2'b00}) | ({12'd0, l_cause} << {nib, 2'b00});
        if (step == 3'd4 && l_ok) locked_n = 1'b1;
        if (step == 3'd3 && bs_limit) boost_end_n = 1'b1;
      end
    end
    // loss of lock
    if (locked && word_err) begin
      locked_n = 1'b0; lost_n = 1'b1;
    end
    // an abort wins over a step's own end at the same edge
    if (cmd_abort) begin
      busy_n = 1'b0; done_n = 1'b0; fail_n = 1'b1; cause_n = C_ABORT; locked_n = locked; boost_end_n = boost_end;
      causes_n = causes & ~(16'hF << {nib, 2'b00}) | (16'd8 << {nib, 2'b00});
    end
    if (cmd_start) begin
      busy_n = 1'b1; done_n = 1'b0; fail_n = 1'b0; cause_n = C_NONE; locked_n = 1'b0; lost_n = 1'b0;
      step_n = cmd_val;
      if (cmd_val != 3'd4) boost_end_n = 1'b0;
      causes_n = causes & ~(16'hF << {cmd_val - 3'd1, 2'b00});
      tcnt_n = 20'd0;
      loop_on_n = (cmd_val != 3'd1); dlev_on_n = (cmd_val != 3'd1);
      if (cmd_val == 3'd2) begin
        w_cnt_n = 11'd0; w_valid_nx = 16'd0; w_valid_ok_n = 1'b0;
        w_dmin_nx = 8'd255; w_dmax_nx = 8'd0; w_imin_nx = 16'sh7FFF; w_imax_nx = 16'sh8000;
      end
    end
  end

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; fail <= 1'b0; cause <= C_NONE; step <= 3'd0; locked <= 1'b0;
      boost_end <= 1'b0; lost <= 1'b0;
      causes <= 16'd0; loop_on <= 1'b0; dlev_on <= 1'b0; cal <= 1'b0; tcnt <= 20'd0;
      w_cnt <= 11'd0; w_valid <= 16'd0; w_dmin <= 8'd255; w_dmax <= 8'd0; w_imin <= 16'sh7FFF;
      w_imax <= 16'sh8000; w_valid_ok <= 1'b0;
    end else begin
      busy <= busy_n; done <= done_n; fail <= fail_n; cause <= cause_n; step <= step_n; locked <= locked_n;
      boost_end <= boost_end_n; lost <= lost_n;
      causes <= causes_n; loop_on <= loop_on_n; dlev_on <= dlev_on_n; tcnt <= tcnt_n;
      cal <= busy_n && (step_n == 3'd1);
      w_cnt <= w_cnt_n; w_valid <= w_valid_nx; w_dmin <= w_dmin_nx; w_dmax <= w_dmax_nx;
      w_imin <= w_imin_nx; w_imax <= w_imax_nx; w_valid_ok <= w_valid_ok_n;
    end
endmodule

`timescale 1ps/1ps
// Dabrel's logic, from the lane's bytes to the lane's controls, with the host's register port.
module rx_logic (
  input  wire        clk2g,
  input  wire        rst_n,
  input  wire [7:0]  d,
  input  wire [7:0]  e,
  output wire        cal,
  output wire [3:0]  boost,
  output wire [7:0]  dlev,
  output wire [7:0]  trim_d0,
  output wire [7:0]  trim_d1,
  output wire [7:0]  trim_e0,
  output wire [7:0]  trim_e1,
  output wire        pi_sel_i,
  output wire        pi_sel_q,
  output wire [15:0] pi_th,
  input  wire        hclk,
  input  wire        hrst_n,
  input  wire        reg_req,
  input  wire        reg_we,
  input  wire [5:0]  reg_addr,
  input  wire [15:0] reg_wdata,
  output wire        reg_ack,
  output wire [15:0] reg_rdata
);
  wire        clkw;
  wire [31:0] dword, eword;
  wire [16:0] dhalf, ehalf;
  wire        half_sum;
  rx_capture u_capture (.clk2g(clk2g), .rst_n(rst_n), .d(d), .e(e), .clkw(clkw), .dword(dword), .eword(eword),
                        .dhalf(dhalf), .ehalf(ehalf), .half_sum(half_sum));

  // register file and sequencer state
  wire [15:0] ctrl, cdr_cfg, to_step1, to_step2, to_step3, to_step4, cal_cfg, boost_cfg, step2_cfg, step2_lim;
  wire        wr_boost, wr_dlev, wr_pi_code, wr_cdr_int, cmd_start, cmd_abort, checker_clear;
  wire [3:0]  wr_trim;
  wire [15:0] wr_data;
  wire [2:0]  cmd_val;
  wire        busy, done, fail, locked, boost_end, lost, loop_on, dlev_on, cal_stop, word_err;
  wire [3:0]  cause;
  wire [2:0]  step;
  wire [15:0] causes, err_cnt, run_cnt, run_next;
  wire [5:0]  pi_code, code_up, code_dn, code_hold;
  wire [7:0]  dlev_next;
  wire [15:0] cdr_int, phase;

  wire run          = ctrl[0];
  wire prbs31       = ctrl[1];
  wire step1_busy   = busy && (step == 3'd1);
  wire active       = busy && run;
  wire loop_running = run && !step1_busy && (ctrl[2] || loop_on);
  wire dlev_running = run && !step1_busy && (ctrl[3] || dlev_on);
  wire count_en     = run && (ctrl[4] || (busy && step == 3'd4));

  regs u_regs (
    .hclk(hclk), .hrst_n(hrst_n), .reg_req(reg_req), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_ack(reg_ack), .reg_rdata(reg_rdata),
    .clkw(clkw), .rst_n(rst_n), .busy(busy), .done(done), .fail(fail), .cause(cause), .step(step), .locked(locked),
    .boost_end(boost_end), .lost(lost), .causes(causes), .boost(boost), .dlev(dlev), .trim_d0(trim_d0),
    .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1), .pi_code(pi_code), .cdr_int(cdr_int),
    .err_cnt(err_cnt), .run_cnt(run_cnt),
    .loop_running(loop_running), .dlev_running(dlev_running),
    .ctrl(ctrl), .cdr_cfg(cdr_cfg), .to_step1(to_step1), .to_step2(to_step2), .to_step3(to_step3),
    .to_step4(to_step4), .cal_cfg(cal_cfg), .boost_cfg(boost_cfg), .step2_cfg(step2_cfg), .step2_lim(step2_lim),
    .wr_boost(wr_boost), .wr_dlev(wr_dlev), .wr_trim(wr_trim), .wr_pi_code(wr_pi_code), .wr_cdr_int(wr_cdr_int),
    .wr_data(wr_data), .cmd_start(cmd_start), .cmd_val(cmd_val), .cmd_abort(cmd_abort),
    .checker_clear(checker_clear));

  // phase detector, loop filter, interpolator decoder
  wire              clear_int = cmd_start && (cmd_val == 3'd1 || cmd_val == 3'd2);
  wire              up, dn;
  wire signed [7:0] vote;
  wire signed [6:0] h1;
  mm_pd u_pd (.clk2g(clk2g), .rst_n(rst_n), .dhalf(dhalf), .ehalf(ehalf), .half_sum(half_sum), .dword(dword),
              .eword(eword), .bias((active && step == 3'd3) ? cdr_cfg[7:4] : 4'd0), .up(up), .dn(dn),
              .vote(vote), .h1(h1));

  cdr_filter u_filter (.clkw(clkw), .rst_n(rst_n), .init_code(6'd0), .init_int(16'd0), .run(loop_running),
                       .up(up), .dn(dn), .ki(cdr_cfg[3:0]), .load_code(wr_pi_code), .code_in(wr_data[5:0]),
                       .load_int(wr_cdr_int || clear_int), .int_in(clear_int ? 16'd0 : wr_data), .pi_code(pi_code),
                       .code_up(code_up), .code_dn(code_dn), .code_hold(code_hold), .cdr_int(cdr_int), .phase(phase));

  pi_decode u_decode (.clkw(clkw), .rst_n(rst_n), .init_code(6'd0), .code_up(code_up), .code_dn(code_dn),
                      .code_hold(code_hold), .up(up), .dn(dn), .pi_sel_i(pi_sel_i), .pi_sel_q(pi_sel_q),
                      .pi_th(pi_th));

  // threshold adaptation
  dlev_adapt u_dlev (.clkw(clkw), .rst_n(rst_n), .force0(active && step == 3'd1), .run(dlev_running),
                     .clear(cmd_start && cmd_val == 3'd1), .wr_dlev(wr_dlev), .wr_data(wr_data[7:0]),
                     .dword(dword), .eword(eword), .dlev(dlev), .dlev_next(dlev_next));

  // searches
  wire off_ok, off_fail, bs_ok, bs_limit;
  offset_cal u_offset (.clkw(clkw), .rst_n(rst_n), .start(cmd_start && cmd_val == 3'd1),
                       .active(active && step == 3'd1), .stop(cal_stop), .dword(dword), .eword(eword),
                       .words(cal_cfg[7:0]), .settle(cal_cfg[15:8]), .wr_trim(wr_trim), .wr_data(wr_data[7:0]),
                       .trim_d0(trim_d0), .trim_d1(trim_d1), .trim_e0(trim_e0), .trim_e1(trim_e1),
                       .end_ok(off_ok), .end_fail(off_fail));

  boost_search u_boost (.clkw(clkw), .rst_n(rst_n), .start2(cmd_start && cmd_val == 3'd2),
                        .start3(cmd_start && cmd_val == 3'd3), .active(active && step == 3'd3), .h1(h1),
                        .words(boost_cfg[7:0]), .settle(boost_cfg[15:8]), .wr_boost(wr_boost),
                        .wr_data(wr_data[3:0]), .boost(boost), .end_ok(bs_ok), .end_limit(bs_limit));

  // PRBS checker
  prbs_check u_check (.clkw(clkw), .rst_n(rst_n), .prbs31(prbs31), .count_en(count_en),
                      .clear(checker_clear || (cmd_start && cmd_val == 3'd4)), .dword(dword),
                      .err_cnt(err_cnt), .run_cnt(run_cnt), .run_next(run_next), .word_err(word_err));

  // sequencer
  train_seq u_seq (.clkw(clkw), .rst_n(rst_n), .run(run), .cmd_start(cmd_start), .cmd_val(cmd_val),
                   .cmd_abort(cmd_abort), .to_step1(to_step1), .to_step2(to_step2), .to_step3(to_step3),
                   .to_step4(to_step4), .step2_cfg(step2_cfg), .step2_lim(step2_lim), .dword(dword), .dlev(dlev),
                   .cdr_int(cdr_int), .off_ok(off_ok), .off_fail(off_fail), .bs_ok(bs_ok), .bs_limit(bs_limit),
                   .run_next(run_next), .word_err(word_err), .busy(busy), .done(done), .fail(fail),
                   .cause(cause), .step(step), .locked(locked), .boost_end(boost_end), .lost(lost),
                   .cal_stop(cal_stop), .causes(causes), .loop_on(loop_on), .dlev_on(dlev_on), .cal(cal));
endmodule

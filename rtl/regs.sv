`timescale 1ps/1ps
// Register port on hclk and the register file in the word-clock domain.
module regs (
  // host side
  input  wire        hclk,
  input  wire        hrst_n,
  input  wire        reg_req,
  input  wire        reg_we,
  input  wire [5:0]  reg_addr,
  input  wire [15:0] reg_wdata,
  output wire        reg_ack,
  output reg  [15:0] reg_rdata,
  // word-clock side
  input  wire        clkw,
  input  wire        rst_n,
  input  wire        busy,
  input  wire        done,
  input  wire        fail,
  input  wire [3:0]  cause,
  input  wire [2:0]  step,
  input  wire        locked,
  input  wire        boost_end,
  input  wire        lost,
  input  wire [15:0] causes,
  input  wire [3:0]  boost,
  input  wire [7:0]  dlev,
  input  wire [7:0]  trim_d0,
  input  wire [7:0]  trim_d1,
  input  wire [7:0]  trim_e0,
  input  wire [7:0]  trim_e1,
  input  wire [5:0]  pi_code,
  input  wire [15:0] cdr_int,
  input  wire [15:0] err_cnt,
  input  wire [15:0] run_cnt,
  input  wire        loop_running,
  input  wire        dlev_running,
  output reg  [15:0] ctrl,
  output reg  [15:0] cdr_cfg,
  output reg  [15:0] to_step1,
  output reg  [15:0] to_step2,
  output reg  [15:0] to_step3,
  output reg  [15:0] to_step4,
  output reg  [15:0] cal_cfg,
  output reg  [15:0] boost_cfg,
  output reg  [15:0] step2_cfg,
  output reg  [15:0] step2_lim,
  output wire        wr_boost,
  output wire        wr_dlev,
  output wire [3:0]  wr_trim,
  output wire        wr_pi_code,
  output wire        wr_cdr_int,
  output wire [15:0] wr_data,
  output wire        cmd_start,
  output wire [2:0]  cmd_val,
  output wire        cmd_abort,
  output wire        checker_clear
);
  localparam [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_CMD = 6'h02, A_STATUS = 6'h03, A_BOOST = 6'h04, A_DLEV = 6'h05,
                   A_TRIM_D0 = 6'h06, A_TRIM_D1 = 6'h07, A_TRIM_E0 = 6'h08, A_TRIM_E1 = 6'h09, A_PI_CODE = 6'h0A,
                   A_CDR_INT = 6'h0B, A_CDR_CFG = 6'h0C, A_TO_STEP1 = 6'h0D, A_TO_STEP2 = 6'h0E, A_TO_STEP3 = 6'h0F,
                   A_TO_STEP4 = 6'h10, A_CAL_CFG = 6'h11, A_BOOST_CFG = 6'h12, A_STEP2_CFG = 6'h13,
                   A_PRBS_ERR = 6'h14, A_PRBS_RUN = 6'h15, A_WTIME_LO = 6'h16, A_WTIME_HI = 6'h17,
                   A_CAUSES = 6'h18, A_STEP2_LIM = 6'h19, A_ACC_ERR = 6'h3F;

  // crossing
  reg rq1, rq2, ack_w;      // word side: request synchroniser and acknowledge (reset by hrst_n)
  reg ak1, ak2;             // hclk side: acknowledge synchroniser
  reg [15:0] rdata_w;

  always @(posedge clkw or negedge hrst_n)
    if (!hrst_n) begin
      rq1 <= 1'b0; rq2 <= 1'b0; ack_w <= 1'b0;
    end else begin
      rq1 <= reg_req; rq2 <= rq1;
      ack_w <= rq2;                                   // toggles at the edge that serves an access
    end

  wire strobe = (rq2 != ack_w);                       // an access is served at this word edge
  wire wr = strobe && reg_we;
  wire rd = strobe && !reg_we;

  always @(posedge hclk or negedge hrst_n)
    if (!hrst_n) begin
      ak1 <= 1'b0; ak2 <= 1'b0; reg_rdata <= 16'd0;
    end else begin
      ak1 <= ack_w; ak2 <= ak1;
      if (ak1 != ak2) reg_rdata <= rdata_w;           // rdata_w has been stable for an hclk cycle by now
    end
  assign reg_ack = ak2;

  // register file
  reg [31:0] wtime;
  reg [15:0] wtime_hi;
  reg [2:0]  acc_err;

  wire [3:0]  ki = reg_wdata[3:0];
  wire signed [15:0] int_w = reg_wdata;

  // settings that can never succeed, judged with the other register of each pair
  wire [19:0] to_words  = {reg_wdata, 4'd0};
  wire [19:0] to1_words = {to_step1, 4'd0};
  wire [19:0] to2_words = {to_step2, 4'd0};
  wire [19:0] to3_words = {to_step3, 4'd0};
  wire [19:0] cal_need  = 20'd9 * ({12'd0, cal_cfg[7:0]} + {12'd0, cal_cfg[15:8]});
  wire [19:0] cal_need_w = 20'd9 * ({12'd0, reg_wdata[7:0]} + {12'd0, reg_wdata[15:8]});
  wire [19:0] bst_need  = {12'd0, boost_cfg[7:0]} + {12'd0, boost_cfg[15:8]};
  wire [19:0] bst_need_w = {12'd0, reg_wdata[7:0]} + {12'd0, reg_wdata[15:8]};
  wire [19:0] win_need  = {9'd0, step2_cfg[15:8], 3'd0};
  wire [19:0] win_need_w = {9'd0, reg_wdata[15:8], 3'd0};
  wire known = (reg_addr <= A_STEP2_LIM) || (reg_addr == A_ACC_ERR);
  wire ro    = (reg_addr == A_ID) || (reg_addr == A_STATUS) || (reg_addr == A_PRBS_ERR) ||
               (reg_addr == A_PRBS_RUN) || (reg_addr == A_WTIME_LO) || (reg_addr == A_WTIME_HI) ||
               (reg_addr == A_CAUSES) || (reg_addr == A_ACC_ERR);
  wire busy_err = (busy && !(reg_addr == A_CTRL || (reg_addr == A_CMD && reg_wdata == 16'd0))) ||
                  ((reg_addr == A_PI_CODE || reg_addr == A_CDR_INT) && loop_running) ||
                  (reg_addr == A_DLEV && dlev_running);
  reg in_range;
  always @(*) begin
    case (reg_addr)
      A_CTRL:                          in_range = (reg_wdata <= 16'h001F);
      A_CMD:                           in_range = (reg_wdata <= 16'd4);
      A_BOOST:                         in_range = (reg_wdata <= 16'd15);
      A_DLEV:                          in_range = (reg_wdata <= {8'd0, dabrel_pkg::DLEV_MAX});
      A_PI_CODE:                       in_range = (reg_wdata <= 16'd63);
      A_TRIM_D0, A_TRIM_D1, A_TRIM_E0, A_TRIM_E1:
                                       in_range = (reg_wdata <= 16'd255);
      A_CDR_INT:                       in_range = (int_w <= 16'(dabrel_pkg::CDR_INT_LIM)) &&
                                                  (int_w >= -16'(dabrel_pkg::CDR_INT_LIM));
      A_CDR_CFG:                       in_range = (reg_wdata <= 16'h00FF) && ({28'd0, ki} <= dabrel_pkg::CDR_INT_FRAC);
      A_TO_STEP1:                      in_range = (reg_wdata != 16'd0) && (to_words >= cal_need);
      A_TO_STEP2:                      in_range = (reg_wdata != 16'd0) && (to_words >= win_need);
      A_TO_STEP3:                      in_range = (reg_wdata != 16'd0) && (to_words >= bst_need);
      A_TO_STEP4:                      in_range = (reg_wdata >= 16'd16);
      A_CAL_CFG:                       in_range = (reg_wdata[7:0] != 8'd0) && (to1_words >= cal_need_w);
      A_BOOST_CFG:                     in_range = (reg_wdata[7:0] != 8'd0) && (to3_words >= bst_need_w);
      A_STEP2_CFG:                     in_range = (reg_wdata[15:8] != 8'd0) && (to2_words >= win_need_w);
      default:                         in_range = 1'b1;
    endcase
  end
  wire [2:0] werr = !known ? 3'd1 : ro ? 3'd2 : busy_err ? 3'd4 : !in_range ? 3'd3 : 3'd0;

  // The strobes into the logic repeat their own register's checks rather than take werr, so that the time-out
  // pairs' compares stay off the paths from the port into the loop; the result is the same.
  wire wr_ok = wr && !busy_err;
  assign wr_data       = reg_wdata;
  assign wr_boost      = wr_ok && (reg_addr == A_BOOST) && (reg_wdata <= 16'd15);
  assign wr_dlev       = wr_ok && (reg_addr == A_DLEV) && (reg_wdata <= {8'd0, dabrel_pkg::DLEV_MAX});
  assign wr_trim       = {4{wr_ok && (reg_wdata <= 16'd255)}} &
                         {reg_addr == A_TRIM_E1, reg_addr == A_TRIM_E0, reg_addr == A_TRIM_D1, reg_addr == A_TRIM_D0};
  assign wr_pi_code    = wr_ok && (reg_addr == A_PI_CODE) && (reg_wdata <= 16'd63);
  assign wr_cdr_int    = wr_ok && (reg_addr == A_CDR_INT) && (int_w <= 16'(dabrel_pkg::CDR_INT_LIM)) &&
                         (int_w >= -16'(dabrel_pkg::CDR_INT_LIM));
  assign cmd_start     = wr_ok && (reg_addr == A_CMD) && (reg_wdata != 16'd0) && (reg_wdata <= 16'd4);
  assign cmd_val       = reg_wdata[2:0];
  assign cmd_abort     = wr_ok && (reg_addr == A_CMD) && (reg_wdata == 16'd0) && busy;
  assign checker_clear = wr_ok && (reg_addr == A_CTRL) && (reg_wdata <= 16'h001F) && reg_wdata[4] && !ctrl[4];

  reg [15:0] rmux;
  always @(*) begin
    case (reg_addr)
      A_ID:        rmux = 16'hDAB7;
      A_CTRL:      rmux = ctrl;
      A_STATUS:    rmux = {3'd0, lost, boost_end, locked, step, cause, fail, done, busy};
      A_BOOST:     rmux = {12'd0, boost};
      A_DLEV:      rmux = {8'd0, dlev};
      A_TRIM_D0:   rmux = {8'd0, trim_d0};
      A_TRIM_D1:   rmux = {8'd0, trim_d1};
      A_TRIM_E0:   rmux = {8'd0, trim_e0};
      A_TRIM_E1:   rmux = {8'd0, trim_e1};
      A_PI_CODE:   rmux = {10'd0, pi_code};
      A_CDR_INT:   rmux = cdr_int;
      A_CDR_CFG:   rmux = cdr_cfg;
      A_TO_STEP1:  rmux = to_step1;
      A_TO_STEP2:  rmux = to_step2;
      A_TO_STEP3:  rmux = to_step3;
      A_TO_STEP4:  rmux = to_step4;
      A_CAL_CFG:   rmux = cal_cfg;
      A_BOOST_CFG: rmux = boost_cfg;
      A_STEP2_CFG: rmux = step2_cfg;
      A_PRBS_ERR:  rmux = err_cnt;
      A_PRBS_RUN:  rmux = run_cnt;
      A_WTIME_LO:  rmux = wtime[15:0];
      A_WTIME_HI:  rmux = wtime_hi;
      A_CAUSES:    rmux = causes;
      A_STEP2_LIM: rmux = step2_lim;
      A_ACC_ERR:   rmux = {13'd0, acc_err};
      default:     rmux = 16'd0;          // CMD (write-only) and unknown addresses
    endcase
  end

  always @(posedge clkw or negedge rst_n)
    if (!rst_n) begin
      ctrl <= 16'h0001; cdr_cfg <= {8'd0, dabrel_pkg::BIAS_DEFAULT, dabrel_pkg::KI_DEFAULT};
      to_step1 <= 16'd64; to_step2 <= 16'd96; to_step3 <= 16'd128; to_step4 <= 16'd64;
      cal_cfg <= 16'h0408; boost_cfg <= 16'h1020; step2_cfg <= 16'h1840; step2_lim <= 16'h20F8;
      wtime <= 32'd0; wtime_hi <= 16'd0; acc_err <= 3'd0; rdata_w <= 16'd0;
    end else begin
      wtime <= wtime + 32'd1;
      if (rd) begin
        rdata_w <= rmux;
        if (!known)                   acc_err  <= 3'd1;
        else if (reg_addr == A_ACC_ERR) acc_err <= 3'd0;
        if (reg_addr == A_WTIME_LO)   wtime_hi <= wtime[31:16];
      end
      if (wr) begin
        if (werr != 3'd0) acc_err <= werr;
        else case (reg_addr)
          A_CTRL:      ctrl      <= reg_wdata;
          A_CDR_CFG:   cdr_cfg   <= reg_wdata;
          A_TO_STEP1:  to_step1  <= reg_wdata;
          A_TO_STEP2:  to_step2  <= reg_wdata;
          A_TO_STEP3:  to_step3  <= reg_wdata;
          A_TO_STEP4:  to_step4  <= reg_wdata;
          A_CAL_CFG:   cal_cfg   <= reg_wdata;
          A_BOOST_CFG: boost_cfg <= reg_wdata;
          A_STEP2_CFG: step2_cfg <= reg_wdata;
          A_STEP2_LIM: step2_lim <= reg_wdata;
          default: ;
        endcase
      end
    end
endmodule

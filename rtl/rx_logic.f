rtl/dabrel_pkg.sv
rtl/rx_capture.sv
rtl/mm_pd.sv
rtl/cdr_filter.sv
rtl/pi_decode.sv
rtl/dlev_adapt.sv
rtl/offset_cal.sv
rtl/boost_search.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/train_seq.sv
rtl/regs.sv
rtl/rx_logic.sv

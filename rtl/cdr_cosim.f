rtl/dabrel_pkg.sv
rtl/rx_capture.sv
rtl/mm_pd.sv
rtl/cdr_filter.sv
rtl/pi_decode.sv
rtl/dlev_adapt.sv
rtl/cdr_cosim.sv

# Delay arcs of the cells in ours.lib and kit.lib, as in cells/sky130_fd_sc_hd.toml

[cell.sky130_fd_sc_hd__dfxtp_1]

[[cell.sky130_fd_sc_hd__dfxtp_1.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"

[cell.sky130_fd_sc_hd__dfrtp_4]

[[cell.sky130_fd_sc_hd__dfrtp_4.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"

[[cell.sky130_fd_sc_hd__dfrtp_4.delay]]
related_pin = "RESET_B"
pin = "Q"
timing_type = "clear"

[cell.sky130_fd_sc_hd__edfxtp_1]

[[cell.sky130_fd_sc_hd__edfxtp_1.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"

[cell.sky130_fd_sc_hd__sdfxtp_1]

[[cell.sky130_fd_sc_hd__sdfxtp_1.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"

# Constraint arcs of the cells in ours.lib and kit.lib, as in cells/sky130_fd_sc_hd.toml

[cell.sky130_fd_sc_hd__dfxtp_1]

[[cell.sky130_fd_sc_hd__dfxtp_1.constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
rise = [{ q = 0, class = "capture" }]
fall = [{ q = 1, class = "capture" }]

[[cell.sky130_fd_sc_hd__dfxtp_1.constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
output = "Q"
rise = [{ q = 0, class = "keep" }, { q = 1, class = "capture" }]
fall = [{ q = 1, class = "keep" }, { q = 0, class = "capture" }]

[cell.sky130_fd_sc_hd__dfrtp_4]

[[cell.sky130_fd_sc_hd__dfrtp_4.constraint]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
output = "Q"
rise = [{ q = 0, class = "capture", side = { D = 1 } }]

[[cell.sky130_fd_sc_hd__dfrtp_4.constraint]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
output = "Q"
rise = [{ q = 0, class = "keep", side = { D = 1 }, reference = { timing_type = "recovery_rising", edge = "rise", state = 0 } }]

[cell.sky130_fd_sc_hd__edfxtp_1]

[[cell.sky130_fd_sc_hd__edfxtp_1.constraint]]
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
rise = [{ q = 0, class = "capture", side = { D = 1 } }, { q = 1, class = "capture", side = { D = 0 } }]
fall = [
    { q = 0, class = "keep", side = { D = 1 }, reference = { timing_type = "setup_rising", edge = "rise", state = 0 } },
    { q = 1, class = "keep", side = { D = 0 }, reference = { timing_type = "setup_rising", edge = "rise", state = 1 } },
]

[[cell.sky130_fd_sc_hd__edfxtp_1.constraint]]
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
output = "Q"
rise = [
    { q = 0, class = "keep", side = { D = 1 }, reference = { timing_type = "setup_rising", edge = "rise", state = 0 } },
    { q = 1, class = "keep", side = { D = 0 }, reference = { timing_type = "setup_rising", edge = "rise", state = 1 } },
]
fall = [{ q = 0, class = "capture", side = { D = 1 } }, { q = 1, class = "capture", side = { D = 0 } }]

[cell.sky130_fd_sc_hd__sdfxtp_1]

[[cell.sky130_fd_sc_hd__sdfxtp_1.constraint]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
rise = [{ q = 0, class = "capture", side = { SCE = 0, SCD = 0 } }]
fall = [{ q = 1, class = "capture", side = { SCE = 0, SCD = 1 } }]

[cell.sky130_fd_sc_hd__inv_1]

* extracted stand-in for the cell-file test
.subckt bgr_core vdd vss
.ends bgr_core

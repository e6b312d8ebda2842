# ============================================================================
# constraint.sdc           Timing of the combinational mixer paths
# ============================================================================
current_design gadmora_mixer

# 20 ns, the comparator delay limit: the mixer adds well under one comparator delay to a VMIX edge
set period 20.0
create_clock -name vclk -period $period

# port budgets, a fifth each
set_input_delay  [expr {0.2 * $period}] -clock vclk [get_ports {VA VB EN}]
set_output_delay [expr {0.2 * $period}] -clock vclk [get_ports VMIX]

# port drivers and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {VA VB EN}]
set_load 0.01 [get_ports VMIX]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

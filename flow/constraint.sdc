# =============================================================================
# constraint.sdc: clocks, ports and derate of the calibration logic
# =============================================================================
# Times in ps, loads in fF (asap7).

current_design rxpll_logic

# clocks
set ref_period 4000.0
set div_period 1600.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_out -period $div_period [get_ports div_out]

# The div_out domain talks to the reference domain only through the
# two-flop synchronisers of the counter, the lock detector and the reset.
set_clock_groups -asynchronous -group {ref_clk} -group {div_out}

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, synchronous to ref_clk
set register_inputs [get_ports {reg_addr* reg_wdata* reg_write}]
set_input_delay  [expr 0.2 * $ref_period] -clock ref_clk $register_inputs
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports reg_rdata*]

# codes to pll_core, launched on ref_clk
set code_outputs [get_ports {band* trim* div_mod* pfd_en preset* bias_start}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk $code_outputs

# rst_n is asynchronous and enters only through the reset synchronisers.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

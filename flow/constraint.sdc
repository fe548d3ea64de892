# ------------------------------------------------------------------------------
# constraint.sdc  Clocks, crossings and port delays of rx_logic
# ------------------------------------------------------------------------------

# Ports and leaf pins only, because sign-off reads the layout flat.

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk_250 -period 4.000 [get_ports clk_250]
create_clock -name clk_ref -period 8.000 [get_ports clk_ref]

# clk_word is declared on the kept buffer after the divider flop, because
# clock-tree synthesis fails on a generated clock at a divider's own output.
create_generated_clock -name clk_word -source [get_ports clk_250] -divide_by 2 \
    [get_pins gearbox.word_clock_buffer.buffer/X]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# clk_ref and the recovered clocks are plesiochronous. Every crossing between
# them is a listed synchroniser or a handshake on quasi-static copies.
set_clock_groups -asynchronous \
    -group [get_clocks {clk_250 clk_word}] \
    -group [get_clocks clk_ref]

# Asynchronous inputs, each taken through its own synchroniser
set_false_path -from [get_ports {rst_n cal_hi}]

# The interpolator lines change one at a time and have no timing relation to
# the clock that moves them.
set_false_path -to [get_ports {therm_i[*] sign_i[*] therm_q[*] sign_q[*]}]

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------

set lane_inputs    [get_ports {data[*] edges[*]}]
set register_ports [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set ref_outputs    [get_ports {prdata[*] pready trim[*] en_bias en_clk div_rst cal_strobe}]

set_input_delay  1.000 -clock clk_250 $lane_inputs
set_input_delay  2.000 -clock clk_ref $register_ports
set_output_delay 2.000 -clock clk_ref $ref_outputs

# The asynchronous inputs and the line outputs get a delay as well, so that
# the flow finds no port left without one. Their false paths still hold.
set_input_delay  0.000 -clock clk_ref  [get_ports {rst_n cal_hi}]
set_output_delay 0.000 -clock clk_word [get_ports {therm_i[*] sign_i[*] therm_q[*] sign_q[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

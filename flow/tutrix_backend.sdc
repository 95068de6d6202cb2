# Tutrix back end: CLK is CLKD from the clock block
current_design tutrix_backend

# budget (ns, pF)
set period          5.0
set resolve_max     2.2   ;# slice_resolve row, decision after CLKL rises
set clkd_delay_min  0.5   ;# clock_delay row, CLKD rising after CLKL falls
set clkd_delay_max  1.5
set clkl_allowance  0.4   ;# CLK pin to CLKL, 0.32 ns at ss in the clock bench
set user_setup      1.0   ;# output_setup row
set user_hold       0.5   ;# output_hold row
set output_load     0.010
set input_slew      0.2
set derate          0.05

# clock
create_clock -name CLK -period $period [get_ports CLK]
set_input_transition $input_slew [get_ports CLK]

# thermometer and supply bit
# CLKL rises half a period before it falls, so a decision lands resolve_max after a CLKL edge
# that comes period/2 + clkd_delay_min before the next CLKD edge at the earliest. The word
# changes again at the next CLKL rising edge, period/2 - clkd_delay_max after CLKD at the latest.
set slice_inputs [get_ports {T[*] VOK}]
set_input_delay -clock CLK -max [expr {$period / 2 - $clkd_delay_min + $resolve_max}] $slice_inputs
set_input_delay -clock CLK -min [expr {$period / 2 - $clkd_delay_max}] $slice_inputs
set_input_transition $input_slew $slice_inputs

# The user captures D and READY on the falling CLK pin edge, clkd_delay_min to clkd_delay_max
# (plus the CLKL buffer) ahead of CLKD. Setup takes the earliest edge before the next CLKD and
# hold the latest edge before the launching one.
set word_outputs [get_ports {D[*] READY}]
set_output_delay -clock CLK -max [expr {$user_setup + $clkd_delay_max + $clkl_allowance}] $word_outputs
set_output_delay -clock CLK -min [expr {$clkd_delay_min - $user_hold}] $word_outputs
set_load $output_load [all_outputs]

# asynchronous and synchronised inputs
# PD and BIASOK only reach the reset synchroniser's asynchronous clear, and BYP only its own
# two-flop synchroniser, so their paths are false. BYPQ goes to the slices' bypass switches
# and carries no timing to the user.
set_input_transition $input_slew [get_ports {PD BIASOK BYP}]
set_false_path -from [get_ports {PD BIASOK BYP}]
set_false_path -to [get_ports BYPQ]

# derate
set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]

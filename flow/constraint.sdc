# Times in ps, loads in fF.
current_design soartx_logic
source /opt/signoff/sdc.tcl

# CLOCKS
# wck is ck1 divided by two in the slice, so the two clocks are one synchronous family. The gearbox samples
# wck as data on ck1 and relies on its lag behind ck1 for hold, at both of its edges. Each edge's lag at the
# logic's pins behind the ck1cmos rise that toggles the divider, from the clock tree bench, is 39 to 69 ps
# for the rise and 36 to 62 ps for the fall over ss and ff, rounded outward to the picosecond.
create_clock -name ck1 -period 640 [get_ports ck1]
create_clock -name wck -period 1280 [get_ports wck]

# wck gets its late lag as its only source latency, and the early lag comes back as hold uncertainty on the
# crossing, edge by edge (5 ps plus the spread of 30 or 26 ps). An early to late latency spread would also
# reach the word-clock port budgets, which count from a reference register, and OpenSTA removes no
# reconvergence pessimism there, although the host registers hang on the same divider. OpenSTA 3.1 takes
# no corner on set_clock_latency, and -min and -max act as -early and -late. No path runs from ck1 to wck.
set_clock_latency -source -rise 69 [get_clocks wck]
set_clock_latency -source -fall 62 [get_clocks wck]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_clock_uncertainty -rise_from [get_clocks wck] -to [get_clocks ck1] -hold 35
set_clock_uncertainty -fall_from [get_clocks wck] -to [get_clocks ck1] -hold 31

# The crossing keeps 80 ps of setup uncertainty. Doubled wires make wck rise up to 108 ps after ck1cmos
# at ss, 39 ps past the late latency.
set_clock_uncertainty -from [get_clocks wck] -to [get_clocks ck1] -setup 80

# LOADS AND DRIVERS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 4 [all_outputs]

# WORD CLOCK PORTS
# The host registers sit on a wck tree like this one, so their budgets count from the mean clock arrival.
set host [at_mean_arrival wck]
set word_inputs [get_ports {reg_write reg_address[*] reg_write_data[*] data[*]}]
set_input_delay {*}$host -max 380 $word_inputs
set_input_delay {*}$host -min 0 $word_inputs

# rst_n leaves the host's reset synchroniser, a flop on the same tree, and also releases the ck1 lane
# flops, whose recovery check has only half a word period.
set_input_delay {*}$host -max 200 [get_ports rst_n]
set_input_delay {*}$host -min 0 [get_ports rst_n]
set word_outputs [get_ports {reg_read_data[*] en c[*] pre_en[*] main_en[*] post_en[*] swap cal t[*]}]
set_output_delay {*}$host -max 380 $word_outputs
set_output_delay {*}$host -min 0 $word_outputs

# bias_ok and det_out come from the slice's analog blocks into two-flop synchronisers. They keep a
# one-period bound and lose only the hold check.
set_max_delay 1280 -ignore_clock_latency -from [get_ports {bias_ok det_out}]
set_false_path -hold -from [get_ports {bias_ok det_out}]

# LANES
# The ser4s load the lanes at a ck6cmos edge 338 to 341 ps after ck1cmos, with 100 ps of setup in their
# budget, so a lane must settle within 238 ps of the ck1 edge at the port.
set_output_delay -clock ck1 -max 402 [get_ports {lane[*]}]
set_output_delay -clock ck1 -min 0 [get_ports {lane[*]}]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# rx_digital's constraints for the stock flow (flow/config.mk) and for the flow bench's timing
# (benches/flow.sh), which reads this file again on the routed design with one corner loaded at a time.
# Units: ns, pF. Numbers and their reasons:
#
# ckw: the word clock, 312.5 MHz from cmos_div4 (its sg13g2_buf_4), the one clock of the logic.
# ckd: data_ck, the 156.25 MHz data clock. rx_gearbox makes it as a register on ckw (data_ck <= ~tog),
#   so it is a generated clock, divided by 2, on the output port (after the register and the flow's
#   port buffer, not on the register's own pin). data[63:0] and data_vld change at the ckw edge where
#   data_ck falls and hold for 6.4 ns; data_ck rises one ckw period after the change.
# q[31:0], e[3:0]: from cmos_demux4, whose outputs change after ck4 (the same net as ckw) rises by
#   165 ps (ff_cold, the least) to 388 ps (ss_hot, the most), and hold one ckw period
#   (docs/notes/cmos_demux4.md, the C2MOS form's bench, schematic). Input delay -max 0.45 ns (388 ps and
#   about 60 ps of wire from the demultiplexers' ck4 pins and q pins to the logic's), -min 0.15 ns (the
#   least, 165 ps, less 15 ps).
# Code outputs (c1rs ... lvl) drive the slice's DACs, status outputs the chip's other logic, reg_rdata
#   the register port's host: at most 1.0 ns of wire and the far pin's setup after the pin (output delay
#   -max 1.0), no hold beyond the pin (-min 0).
# reg_addr, reg_wr, reg_wdata: the register port, driven on ckw by a register of the host: its
#   clock-to-q and wire 0.1 ns to 1.0 ns (input delay -min 0.1, -max 1.0).
# Where each window counts from: the register port's host, the chip's other logic and the slice's DACs
#   see ckw through the chip's clock tree, as this logic's registers do, so the register port's inputs and
#   every output on ckw count from the registers' mean clock arrival (at_mean_arrival of signoff's SDC
#   helper: '-clock ckw' before the clock tree, '-clock ckw -reference_pin P' after it, P the register
#   nearest the mean at each corner). Counted from the ckw port's edge instead, the registers see their
#   clock 0.73 to 1.04 ns later (routed, slow corner) and the hold repair padded reg_addr to reg_rdata by
#   1.42 ns, which then missed setup. q and e count from the ckw port: cmos_demux4 is clocked by ck4, the
#   port's own net, not by this logic's tree (pin timing), so their hold repair is real.
#   The helper is found by SIGNOFF_SDC_TCL (flow/config.mk and benches/flow.sh set it from the signoff
#   command's install); a session that has already sourced it (signoff's own timing) needs no path.
# data[63:0], data_vld at the chip's other logic, which samples them on data_ck's rising edge: 1.0 ns of
#   its setup and of its hold, both at the pins (output delay -max 1.0, -min -1.0 against ckd).
# rst_n and idle: asynchronous; each enters through its two-flop synchroniser (rs, idle_r/idle_rr): a
#   bound of one ckw period from the pin to the first flop, the clock's latency left out
#   (-ignore_clock_latency: the source has no relation to the tree), no hold.
set clk_period 3.2
create_clock -name ckw -period $clk_period [get_ports ckw]
# ckw's jitter and the spread of its edge at the slice's pins
set_clock_uncertainty 0.05 [get_clocks ckw]

# data_ck: ckw divided by 2 at the port (a forwarded clock: its data counts from this pin)
create_generated_clock -name ckd -source [get_ports ckw] -divide_by 2 [get_ports data_ck]

# The kit's 5% on-chip variation, early and late, on cells and nets (data and clock paths)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The Liberty's fanout limit, stated
set_max_fanout 8 [current_design]

# Drivers and loads at the pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ckw]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {q[*] e[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n idle reg_addr[*] reg_wr reg_wdata[*]}]
set_load 0.010 [all_outputs]

# The registers' mean clock arrival (after clocks, drivers, loads and derates, as the helper asks)
if {[info commands at_mean_arrival] eq ""} {
  if {![info exists ::env(SIGNOFF_SDC_TCL)] || ![file readable $::env(SIGNOFF_SDC_TCL)]} {
    error "constraint.sdc: SIGNOFF_SDC_TCL does not name signoff's SDC helper (sdc.tcl)"
  }
  source $::env(SIGNOFF_SDC_TCL)
}
set at_mean [at_mean_arrival ckw]

# ---- inputs
set_input_delay -clock ckw -max 0.45 [get_ports {q[*] e[*]}]
set_input_delay -clock ckw -min 0.15 [get_ports {q[*] e[*]}]
set reg_in [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set_input_delay {*}$at_mean -max 1.0 $reg_in
set_input_delay {*}$at_mean -min 0.1 $reg_in

# rst_n and idle are asynchronous and each meets two flops of a synchroniser: no clock relation, only a
# bound of one ckw period from the pin to the first flop, without the clock's latency; no hold (the
# synchroniser takes either edge).
set async_in [get_ports {rst_n idle}]
set_max_delay $clk_period -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# ---- outputs on ckw: codes, status, the register port's read data
set ckw_out [get_ports {c1rs[*] c1cs[*] c2rs[*] c2cs[*] os[*] tap[*] trime[*] trimo[*] trimx[*] lvl[*]
                        done fail phase[*] quiet_req aligned prbs_lock reg_rdata[*]}]
set_output_delay {*}$at_mean -max 1.0 $ckw_out
set_output_delay {*}$at_mean -min 0.0 $ckw_out

# ---- outputs on data_ck
set ckd_out [get_ports {data[*] data_vld}]
set_output_delay -clock ckd -max 1.0 $ckd_out
set_output_delay -clock ckd -min -1.0 $ckd_out
# The timer assumes that every ckw edge launches data, also the one where data_ck rises; rx_gearbox
# changes data and data_vld only where data_ck falls (tog high), one ckw period before data_ck rises
# and one after the rising edge: the hold check counts from the next ckw edge (one period later).
set_multicycle_path -hold 1 -start -from [get_clocks ckw] -to $ckd_out

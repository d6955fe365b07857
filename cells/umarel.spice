* UMAREL IP top: wake-up sequencer and analog core
* The sequencer is rtl/wake.sv, compiled by the Makefile and co-simulated in d_cosim (Icarus).
* Each of its outputs reaches the core through a kit inverter pair, so that the analog pins see real edges.
.include umarel_core.spice

.subckt umarel vdd vss inp inn vrefp vrefn vcm vcmi clk pd_in valid dout
.model umarel_wake d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake.vvp"]
* One threshold, because a bridge input between two thresholds reads as unknown,
* and the sequencer would take the 0 to x and x to 1 steps of one clock edge as two edges.
.model umarel_to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model umarel_to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
AIN [clk pd_in] [clk_d pd_in_d] umarel_to_logic
ASEQ [clk_d pd_in_d] [pd_d rst_d valid_d] umarel_wake
AOUT [pd_d rst_d valid_d] [pd_l rst_l valid_l] umarel_to_pins

* sequencer outputs to the core
XPD1 pd_l vss vss vdd vdd pd_m sky130_fd_sc_hd__inv_1
XPD2 pd_m vss vss vdd vdd pd sky130_fd_sc_hd__inv_4
XRS1 rst_l vss vss vdd vdd rst_m sky130_fd_sc_hd__inv_1
XRS2 rst_m vss vss vdd vdd rst sky130_fd_sc_hd__inv_4
XVA1 valid_l vss vss vdd vdd valid_m sky130_fd_sc_hd__inv_1
XVA2 valid_m vss vss vdd vdd valid sky130_fd_sc_hd__inv_2

XCORE vdd vss inp inn vrefp vrefn vcm vcmi clk pd rst dout umarel_core
Cwp pd vss 20f
Cwr rst vss 20f
.ends umarel

* Wake-up sequencer in d_cosim with its clock, bridges and kit buffers

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sequencer enable rst_n
+ req_on_raw0 req_on_raw1 req_on_raw2 req_on_raw3
+ req_off_raw0 req_off_raw1 req_off_raw2 req_off_raw3
+ bias_en hold armed
+ req_on0 req_on1 req_on2 req_on3
+ req_off0 req_off1 req_off2 req_off3
+ vddd

* 1 MHz clock
aclock 0 clk_d clock_1mhz
.model clock_1mhz d_osc cntl_array=[-1 1] freq_array=[1e6 1e6]

* Sense the inputs
* One threshold and no band, so a slow edge never enters the RTL as x.
acontrol [enable rst_n] [enable_d rst_n_d] control_in
.model control_in adc_bridge in_low={vddd/2} in_high={vddd/2}
arequest [req_on_raw3 req_on_raw2 req_on_raw1 req_on_raw0 req_off_raw3 req_off_raw2 req_off_raw1 req_off_raw0]
+ [on_raw3_d on_raw2_d on_raw1_d on_raw0_d off_raw3_d off_raw2_d off_raw1_d off_raw0_d] request_in
.model request_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the RTL
* Ports follow the module, vectors MSB first. Every clock edge waits in the input
* queue until the analog step is accepted, and an overflowing queue loses edges,
* so it holds far more than two edges per longest step. An output delay longer than
* a half clock period lets d_cosim post every output directly. With the default 1 ns
* it cut back accepted steps after Icarus had run past them, which Icarus reports as
* a time reversal.
asequencer [clk_d rst_n_d enable_d
+ on_raw3_d on_raw2_d on_raw1_d on_raw0_d off_raw3_d off_raw2_d off_raw1_d off_raw0_d]
+ [bias_en_d hold_rtl_d armed_d on3_d on2_d on1_d on0_d off3_d off2_d off1_d off0_d] wake_sequencer
.model wake_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_sequencer.vvp"]
+ queue_size=65536 delay=1u

* Force hold during reset
* d_cosim posts its first outputs only after the first time step, so the operating
* point would otherwise see hold low. This gate repeats the asynchronous reset.
ahold_reset [hold_rtl_d ~rst_n_d] hold_d hold_or
.model hold_or d_or rise_delay=1e-9 fall_delay=1e-9

* Drive the analog nodes
aoutput [bias_en_d hold_d armed_d on0_d on1_d on2_d on3_d off0_d off1_d off2_d off3_d]
+ [bias_en_a hold_a armed_a on0_a on1_a on2_a on3_a off0_a off1_a off2_a off3_a] output_dac
.model output_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10n t_fall=10n

xbias_en bias_en_a 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
xhold hold_a 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xarmed armed_a 0 0 vddd vddd armed sky130_fd_sc_hd__buf_1
* Clamp the requests with kit gates
* The RTL's clamps are one AND gate a request. Posted through d_cosim, several
* requests that rose within one analog step came out as the last one alone, and a
* pixel then waited for an acknowledge that never came (steps at 20 pA and tt), so
* the gates run at transistor level on armed.
xreq_on0 req_on_raw0 armed 0 0 vddd vddd req_on0 sky130_fd_sc_hd__and2_1
xreq_on1 req_on_raw1 armed 0 0 vddd vddd req_on1 sky130_fd_sc_hd__and2_1
xreq_on2 req_on_raw2 armed 0 0 vddd vddd req_on2 sky130_fd_sc_hd__and2_1
xreq_on3 req_on_raw3 armed 0 0 vddd vddd req_on3 sky130_fd_sc_hd__and2_1
xreq_off0 req_off_raw0 armed 0 0 vddd vddd req_off0 sky130_fd_sc_hd__and2_1
xreq_off1 req_off_raw1 armed 0 0 vddd vddd req_off1 sky130_fd_sc_hd__and2_1
xreq_off2 req_off_raw2 armed 0 0 vddd vddd req_off2 sky130_fd_sc_hd__and2_1
xreq_off3 req_off_raw3 armed 0 0 vddd vddd req_off3 sky130_fd_sc_hd__and2_1
.ends

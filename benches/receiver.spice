* Bench receiver
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Receiver input on a request line
* A kit buffer's input on vddd at the end of 20 fF of wire, as the receiver or the
* sequencer presents it.
.subckt request_load request
vsupply supply 0 {vddd}
xinput request 0 0 supply supply output sky130_fd_sc_hd__buf_1
cwire request 0 20f
.ends request_load

* Acknowledge each request after a delay and release after the same delay, driving ack
* through 10 kohm with 20 ns edges from vddd.
.subckt receiver req_on req_off ack delay=1u
xload_on req_on request_load
xload_off req_off request_load
areceiver_in [req_on req_off] [on_d off_d] receiver_in
.model receiver_in adc_bridge in_low={vdd/2} in_high={vdd/2}
areceiver_or [on_d off_d] ack_d receiver_or
.model receiver_or d_or rise_delay={delay} fall_delay={delay}
areceiver_out [ack_d] [ack_source] receiver_out
.model receiver_out dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
rreceiver ack_source ack 10k
cwire ack 0 10f
.ends receiver

* Acknowledge each request from a kit buffer whose input follows the request through an
* RC of 1 us, so that ack rises and falls about 0.7 us after the request, as a fast
* receiver on vddd would. The request lines see a kit or2 input, beside the bench's
* request_load.
.subckt buffer_receiver req_on req_off ack
vsupply supply 0 {vddd}
xany req_on req_off 0 0 supply supply any sky130_fd_sc_hd__or2_1
rdelay any delayed 100k
cdelay delayed 0 10p
xdrive delayed 0 0 supply supply ack sky130_fd_sc_hd__buf_2
cwire ack 0 10f
.ends buffer_receiver

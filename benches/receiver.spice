* Bench receiver
* Acknowledge each request after a delay and release after the same delay, driving ack
* through 10 kohm with 20 ns edges from vddd.
.subckt receiver req_on req_off ack delay=1u
areceiver_in [req_on req_off] [on_d off_d] receiver_in
.model receiver_in adc_bridge in_low={vdd/2} in_high={vdd/2}
areceiver_or [on_d off_d] ack_d receiver_or
.model receiver_or d_or rise_delay={delay} fall_delay={delay}
areceiver_out [ack_d] [ack_source] receiver_out
.model receiver_out dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
rreceiver ack_source ack 10k
cwire ack 0 10f
.ends receiver

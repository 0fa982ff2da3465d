* Whole-tile rig

.include photodiode.spice
.include reference.spice
.include receiver.spice
.include sequencer.spice
.include ../cells/tile.spice

.subckt tile_rig vdda vddd enable rst_n lnph0 lnph1 lnph2 lnph3
+ bias_en hold armed ack0 ack1 ack2 ack3
+ req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3

* reference current
xreference iref reference

* photodiodes
xphotodiode0 pd0 0 lnph0 photodiode
xphotodiode1 pd1 0 lnph1 photodiode
xphotodiode2 pd2 0 lnph2 photodiode
xphotodiode3 pd3 0 lnph3 photodiode

* tile and sequencer
xtile vdda 0 iref bias_en hold pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3
+ raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3 tile
xsequencer enable rst_n raw_on0 raw_on1 raw_on2 raw_on3 raw_off0 raw_off1 raw_off2 raw_off3
+ bias_en hold armed req_on0 req_on1 req_on2 req_on3 req_off0 req_off1 req_off2 req_off3 vddd sequencer

* sequencer inputs on the raw requests
xload_on0 raw_on0 request_load
xload_on1 raw_on1 request_load
xload_on2 raw_on2 request_load
xload_on3 raw_on3 request_load
xload_off0 raw_off0 request_load
xload_off1 raw_off1 request_load
xload_off2 raw_off2 request_load
xload_off3 raw_off3 request_load

* receivers
xreceiver0 req_on0 req_off0 ack0 receiver
xreceiver1 req_on1 req_off1 ack1 receiver
xreceiver2 req_on2 req_off2 ack2 receiver
xreceiver3 req_on3 req_off3 ack3 receiver
carmed armed 0 10f
.ends tile_rig

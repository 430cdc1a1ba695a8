* Channel test rig: the channel with its photodiode, bias generator,
* references and periphery.  vdd feeds the channel alone, so its current is
* the channel's; supply feeds the bench parts.  The photocurrent follows
* iph_ctl (1 V = 1 A), gain_in and rst_n_in are bench logic levels, and theta
* is the deck's vtheta.

.include benches/parts/photodiode.inc
.include benches/parts/references.inc
.include benches/parts/bias.inc
.include benches/parts/periphery.inc

.subckt rig vdd supply vss iph_ctl gain_in rst_n_in req_on_n req_off_n ack_n rst
+ event_valid event_on error params: inoise=1e-9 theta=0.326
xbias supply vss vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 bias_generator
xreferences supply vref vrefh vrefl vss references_tracking theta = {theta}
xphotodiode pd vss iph_ctl photodiode inoise = {inoise}
xperiphery supply req_on_n req_off_n rst_n_in ack_n rst event_valid event_on error vss periphery

* gain driver and column wires
rgain gain_in gain 2k
ccolumn_on req_on_n vss 50f
ccolumn_off req_off_n vss 50f

xchannel vdd vss pd vb_pr vcas vfb vb_sf vb_pga vb_dm vb_cmp vb_d1 vb_d2 vref vrefh vrefl
+ gain rst ack_n req_on_n req_off_n kasdel_channel
.ends rig

* Sense amplifier resolution time for a 50 mV input

.include vref.spice
.param input = 50m

vdd vdd 0 {vdd}

* reference bus
vref vref_source 0 {vref_level}
rref vref_source vref 10k
xdecap vref 0 vref_decap

* three reads, clock edges at 0, 20 and 40 ns
vpre pre_source 0 pwl 0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0 21n 0 21.1n {vdd} 30n {vdd} 30.1n 0 41n 0 41.1n {vdd} 50n {vdd} 50.1n 0
rpre pre_source pre 200
vsae sae_source 0 pwl 0 0 3.5n 0 3.6n {vdd} 10n {vdd} 10.1n 0 23.5n 0 23.6n {vdd} 30n {vdd} 30.1n 0 43.5n 0 43.6n {vdd} 50n {vdd} 50.1n 0
rsae sae_source sae 200

* RBL 50 mV above, below, then above vref_level, changed while precharged
vstep level_source vref_source pwl 0 {input} 15n {input} 15.1n {-input} 35n {-input} 35.1n {input}
rlevel level_source level 100
xpre pre rbl level precharge
cwire rbl 0 24.7f
xcell0 0 vdd vdd vdd rbl vdd 0 bitcell
xcell1 0 vdd vdd vdd rbl vdd 0 bitcell
xcell2 0 vdd vdd vdd rbl vdd 0 bitcell
xcell3 0 vdd vdd vdd rbl vdd 0 bitcell
xcell4 0 vdd vdd vdd rbl vdd 0 bitcell
xcell5 0 vdd vdd vdd rbl vdd 0 bitcell
xcell6 0 vdd vdd vdd rbl vdd 0 bitcell
xcell7 0 vdd vdd vdd rbl vdd 0 bitcell
xcell8 0 vdd vdd vdd rbl vdd 0 bitcell
xcell9 0 vdd vdd vdd rbl vdd 0 bitcell
xcell10 0 vdd vdd vdd rbl vdd 0 bitcell
xcell11 0 vdd vdd vdd rbl vdd 0 bitcell
xcell12 0 vdd vdd vdd rbl vdd 0 bitcell
xcell13 0 vdd vdd vdd rbl vdd 0 bitcell
xcell14 0 vdd vdd vdd rbl vdd 0 bitcell
xcell15 0 vdd vdd vdd rbl vdd 0 bitcell
xsa rbl vref pre sae out vdd 0 sense_amp
cout out 0 10f
.nodeset v(xsa.o1)={vdd} v(xsa.o2)={vdd} v(xsa.x1)={vdd} v(xsa.x2)={vdd} v(xsa.tail)={vdd-0.65} v(xsa.r)=0 v(xsa.s)=0 v(xsa.q)=0 v(xsa.qb)={vdd}

.control
save sae out vdd
tran 10p 60n
let half = v(vdd)[0]/2

* sae at 50% to out at 50%, second read sets, third read clears
meas tran rise_time trig v(sae) val=$&half rise=2 targ v(out) val=$&half td=20n rise=1
meas tran fall_time trig v(sae) val=$&half rise=3 targ v(out) val=$&half td=40n fall=1
let resolve_rise_ns = rise_time*1e9
let resolve_fall_ns = fall_time*1e9
echo "resolve_rise_ns = $&resolve_rise_ns"
echo "resolve_fall_ns = $&resolve_fall_ns"

* output held through the reset and the precharge, up to the next sae
meas tran held_one_v find v(out) at=43n
meas tran held_zero_v find v(out) at=60n
.endc

.end

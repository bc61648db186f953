* Sense amplifier input offset, 16 amplifiers on one reference bus

.include vref.spice

.subckt idle_cells rbl vdd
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
.ends idle_cells

vdd vdd 0 {vdd}

* reference bus
vref vref_source 0 {vref_level}
rref vref_source vref 10k
xdecap vref 0 vref_decap

* one read, clock edge at 0
vpre pre_source 0 pwl 0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0
rpre pre_source pre 200
vsae sae_source 0 pwl 0 0 3.5n 0 3.6n {vdd} 10n {vdd} 10.1n 0
rsae sae_source sae 200

* columns
* Each RBL carries the drawn column's 24.7 fF of bitline wiring beside its cells.
* Each RBL precharges to vref_level plus its own step and floats once pre
* rises. The step sources are set by the search below. The nodesets hold
* every amplifier near its reset state, because the operating point of
* each search step otherwise starts from a decided latch and falls back
* to gmin stepping. They also start every SR latch at 0.
vstep0 level_source0 vref_source 0
rlevel0 level_source0 level0 100
xpre0 pre rbl0 level0 precharge
cwire0 rbl0 0 24.7f
xload0 rbl0 vdd idle_cells
xsa0 rbl0 vref pre sae out0 vdd 0 sense_amp
cout0 out0 0 10f
.nodeset v(xsa0.o1)={vdd} v(xsa0.o2)={vdd} v(xsa0.x1)={vdd} v(xsa0.x2)={vdd} v(xsa0.tail)={vdd-0.65} v(xsa0.r)=0 v(xsa0.s)=0 v(xsa0.q)=0 v(xsa0.qb)={vdd}

vstep1 level_source1 vref_source 0
rlevel1 level_source1 level1 100
xpre1 pre rbl1 level1 precharge
cwire1 rbl1 0 24.7f
xload1 rbl1 vdd idle_cells
xsa1 rbl1 vref pre sae out1 vdd 0 sense_amp
cout1 out1 0 10f
.nodeset v(xsa1.o1)={vdd} v(xsa1.o2)={vdd} v(xsa1.x1)={vdd} v(xsa1.x2)={vdd} v(xsa1.tail)={vdd-0.65} v(xsa1.r)=0 v(xsa1.s)=0 v(xsa1.q)=0 v(xsa1.qb)={vdd}

vstep2 level_source2 vref_source 0
rlevel2 level_source2 level2 100
xpre2 pre rbl2 level2 precharge
cwire2 rbl2 0 24.7f
xload2 rbl2 vdd idle_cells
xsa2 rbl2 vref pre sae out2 vdd 0 sense_amp
cout2 out2 0 10f
.nodeset v(xsa2.o1)={vdd} v(xsa2.o2)={vdd} v(xsa2.x1)={vdd} v(xsa2.x2)={vdd} v(xsa2.tail)={vdd-0.65} v(xsa2.r)=0 v(xsa2.s)=0 v(xsa2.q)=0 v(xsa2.qb)={vdd}

vstep3 level_source3 vref_source 0
rlevel3 level_source3 level3 100
xpre3 pre rbl3 level3 precharge
cwire3 rbl3 0 24.7f
xload3 rbl3 vdd idle_cells
xsa3 rbl3 vref pre sae out3 vdd 0 sense_amp
cout3 out3 0 10f
.nodeset v(xsa3.o1)={vdd} v(xsa3.o2)={vdd} v(xsa3.x1)={vdd} v(xsa3.x2)={vdd} v(xsa3.tail)={vdd-0.65} v(xsa3.r)=0 v(xsa3.s)=0 v(xsa3.q)=0 v(xsa3.qb)={vdd}

vstep4 level_source4 vref_source 0
rlevel4 level_source4 level4 100
xpre4 pre rbl4 level4 precharge
cwire4 rbl4 0 24.7f
xload4 rbl4 vdd idle_cells
xsa4 rbl4 vref pre sae out4 vdd 0 sense_amp
cout4 out4 0 10f
.nodeset v(xsa4.o1)={vdd} v(xsa4.o2)={vdd} v(xsa4.x1)={vdd} v(xsa4.x2)={vdd} v(xsa4.tail)={vdd-0.65} v(xsa4.r)=0 v(xsa4.s)=0 v(xsa4.q)=0 v(xsa4.qb)={vdd}

vstep5 level_source5 vref_source 0
rlevel5 level_source5 level5 100
xpre5 pre rbl5 level5 precharge
cwire5 rbl5 0 24.7f
xload5 rbl5 vdd idle_cells
xsa5 rbl5 vref pre sae out5 vdd 0 sense_amp
cout5 out5 0 10f
.nodeset v(xsa5.o1)={vdd} v(xsa5.o2)={vdd} v(xsa5.x1)={vdd} v(xsa5.x2)={vdd} v(xsa5.tail)={vdd-0.65} v(xsa5.r)=0 v(xsa5.s)=0 v(xsa5.q)=0 v(xsa5.qb)={vdd}

vstep6 level_source6 vref_source 0
rlevel6 level_source6 level6 100
xpre6 pre rbl6 level6 precharge
cwire6 rbl6 0 24.7f
xload6 rbl6 vdd idle_cells
xsa6 rbl6 vref pre sae out6 vdd 0 sense_amp
cout6 out6 0 10f
.nodeset v(xsa6.o1)={vdd} v(xsa6.o2)={vdd} v(xsa6.x1)={vdd} v(xsa6.x2)={vdd} v(xsa6.tail)={vdd-0.65} v(xsa6.r)=0 v(xsa6.s)=0 v(xsa6.q)=0 v(xsa6.qb)={vdd}

vstep7 level_source7 vref_source 0
rlevel7 level_source7 level7 100
xpre7 pre rbl7 level7 precharge
cwire7 rbl7 0 24.7f
xload7 rbl7 vdd idle_cells
xsa7 rbl7 vref pre sae out7 vdd 0 sense_amp
cout7 out7 0 10f
.nodeset v(xsa7.o1)={vdd} v(xsa7.o2)={vdd} v(xsa7.x1)={vdd} v(xsa7.x2)={vdd} v(xsa7.tail)={vdd-0.65} v(xsa7.r)=0 v(xsa7.s)=0 v(xsa7.q)=0 v(xsa7.qb)={vdd}

vstep8 level_source8 vref_source 0
rlevel8 level_source8 level8 100
xpre8 pre rbl8 level8 precharge
cwire8 rbl8 0 24.7f
xload8 rbl8 vdd idle_cells
xsa8 rbl8 vref pre sae out8 vdd 0 sense_amp
cout8 out8 0 10f
.nodeset v(xsa8.o1)={vdd} v(xsa8.o2)={vdd} v(xsa8.x1)={vdd} v(xsa8.x2)={vdd} v(xsa8.tail)={vdd-0.65} v(xsa8.r)=0 v(xsa8.s)=0 v(xsa8.q)=0 v(xsa8.qb)={vdd}

vstep9 level_source9 vref_source 0
rlevel9 level_source9 level9 100
xpre9 pre rbl9 level9 precharge
cwire9 rbl9 0 24.7f
xload9 rbl9 vdd idle_cells
xsa9 rbl9 vref pre sae out9 vdd 0 sense_amp
cout9 out9 0 10f
.nodeset v(xsa9.o1)={vdd} v(xsa9.o2)={vdd} v(xsa9.x1)={vdd} v(xsa9.x2)={vdd} v(xsa9.tail)={vdd-0.65} v(xsa9.r)=0 v(xsa9.s)=0 v(xsa9.q)=0 v(xsa9.qb)={vdd}

vstep10 level_source10 vref_source 0
rlevel10 level_source10 level10 100
xpre10 pre rbl10 level10 precharge
cwire10 rbl10 0 24.7f
xload10 rbl10 vdd idle_cells
xsa10 rbl10 vref pre sae out10 vdd 0 sense_amp
cout10 out10 0 10f
.nodeset v(xsa10.o1)={vdd} v(xsa10.o2)={vdd} v(xsa10.x1)={vdd} v(xsa10.x2)={vdd} v(xsa10.tail)={vdd-0.65} v(xsa10.r)=0 v(xsa10.s)=0 v(xsa10.q)=0 v(xsa10.qb)={vdd}

vstep11 level_source11 vref_source 0
rlevel11 level_source11 level11 100
xpre11 pre rbl11 level11 precharge
cwire11 rbl11 0 24.7f
xload11 rbl11 vdd idle_cells
xsa11 rbl11 vref pre sae out11 vdd 0 sense_amp
cout11 out11 0 10f
.nodeset v(xsa11.o1)={vdd} v(xsa11.o2)={vdd} v(xsa11.x1)={vdd} v(xsa11.x2)={vdd} v(xsa11.tail)={vdd-0.65} v(xsa11.r)=0 v(xsa11.s)=0 v(xsa11.q)=0 v(xsa11.qb)={vdd}

vstep12 level_source12 vref_source 0
rlevel12 level_source12 level12 100
xpre12 pre rbl12 level12 precharge
cwire12 rbl12 0 24.7f
xload12 rbl12 vdd idle_cells
xsa12 rbl12 vref pre sae out12 vdd 0 sense_amp
cout12 out12 0 10f
.nodeset v(xsa12.o1)={vdd} v(xsa12.o2)={vdd} v(xsa12.x1)={vdd} v(xsa12.x2)={vdd} v(xsa12.tail)={vdd-0.65} v(xsa12.r)=0 v(xsa12.s)=0 v(xsa12.q)=0 v(xsa12.qb)={vdd}

vstep13 level_source13 vref_source 0
rlevel13 level_source13 level13 100
xpre13 pre rbl13 level13 precharge
cwire13 rbl13 0 24.7f
xload13 rbl13 vdd idle_cells
xsa13 rbl13 vref pre sae out13 vdd 0 sense_amp
cout13 out13 0 10f
.nodeset v(xsa13.o1)={vdd} v(xsa13.o2)={vdd} v(xsa13.x1)={vdd} v(xsa13.x2)={vdd} v(xsa13.tail)={vdd-0.65} v(xsa13.r)=0 v(xsa13.s)=0 v(xsa13.q)=0 v(xsa13.qb)={vdd}

vstep14 level_source14 vref_source 0
rlevel14 level_source14 level14 100
xpre14 pre rbl14 level14 precharge
cwire14 rbl14 0 24.7f
xload14 rbl14 vdd idle_cells
xsa14 rbl14 vref pre sae out14 vdd 0 sense_amp
cout14 out14 0 10f
.nodeset v(xsa14.o1)={vdd} v(xsa14.o2)={vdd} v(xsa14.x1)={vdd} v(xsa14.x2)={vdd} v(xsa14.tail)={vdd-0.65} v(xsa14.r)=0 v(xsa14.s)=0 v(xsa14.q)=0 v(xsa14.qb)={vdd}

vstep15 level_source15 vref_source 0
rlevel15 level_source15 level15 100
xpre15 pre rbl15 level15 precharge
cwire15 rbl15 0 24.7f
xload15 rbl15 vdd idle_cells
xsa15 rbl15 vref pre sae out15 vdd 0 sense_amp
cout15 out15 0 10f
.nodeset v(xsa15.o1)={vdd} v(xsa15.o2)={vdd} v(xsa15.x1)={vdd} v(xsa15.x2)={vdd} v(xsa15.tail)={vdd-0.65} v(xsa15.r)=0 v(xsa15.s)=0 v(xsa15.q)=0 v(xsa15.qb)={vdd}

* Bypass saves about a twelfth of the run and moved one amplifier of a sample by
* one step of the search.
.options bypass=1

.control
save out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd

* bisection of all 16 amplifiers at once, 1 mV resolution over +-128 mV
* Vectors live in the const plot because each tran opens a new plot.
setplot const
let low = unitvec(16)*(-128)
let high = unitvec(16)*128
let decision = unitvec(16)*0
let step = 0
while step < 8
  let middle = (low + high)/2
  let k = 0
  while k < 16
    let level = middle[k]/1000
    alter vstep$&k = $&level
    let k = k + 1
  end
  tran 0.1n 9.9n 0 2n

  * Judged just before sae falls, to save a fifth of the run. The speed
  * bench checks that the result holds through the reset.
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let k = 0
  while k < 16
    let output = v(out$&k)
    let decision[k] = output[last] gt half
    let k = k + 1
  end
  let low = low + decision*(middle - low)
  let high = high - (1 - decision)*(high - middle)
  destroy
  let step = step + 1
end

* figures
* A bracket still at either end means an offset beyond 128 mV, some ten
* sigma, and the run then gives no figure.
let offset = (low + high)/2
let pinned = (vecmin(low) le -127.5) + (vecmax(high) ge 127.5)
if pinned > 0
  echo "no offset: an amplifier's bracket is pinned at the end of +-128 mV"
else
  let first = offset[0]
  let average = mean(offset)
  let spread = sqrt(mean((offset - average)^2)*16/15)
  echo "offset_mv = $&first"
  echo "offset_mean_mv = $&average"
  echo "offset_spread_mv = $&spread"
end
print offset
.endc

.end

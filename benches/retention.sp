* Retention: every cell's own decision level found by reading, then the hold decay of solid words written through the write port
.include ../cells/column.spice
.include ../cells/replica.spice
.include ../cells/monitor.spice
.include vref.spice

* supplies and reference
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
xdecap vref 0 vref_decap

* A search run reads row r in the cycle that rises at 5 + 12r ns, high for 7 ns,
* with every WBL at vdd, and the monitor's rows 16 (M1) and 17 (M0) come last. The
* decision falls within 5 ns of the rising edge at every corner, so the short
* cycles change no read and save 40% of the search. A hold run
* writes one word into all 16 rows and both monitor rows at once at 5 ns (0s for
* the run with WBL at vdd, 1s for the run with WBL at ground), and WBL goes to the
* hold level at the next rising edge, 25 ns.
.param searching=1 hold_data=1
.param bit = {1 - hold_data}
.param hold_level = {searching ? vdd : vdd*hold_data}

* With the trapezoidal rule the decision levels came out up to 27 mV high, so
* the deck integrates with gear. Bypass skips the idle rows' devices and moved
* no level of a sample by more than 4 mV.
.options method=gear bypass=1

* cycle stimulus
* The row selects come from sources with 100 ps edges through 500 Ohm, since the
* RWL driver shapes RWL itself. Sixteen kit buffers took a quarter of each search
* step. read_go, data and the write selects keep the controller's kit buffers.
vgo go_in 0 pulse(0 {vdd*searching} 5n 0.1n 0.1n 6.9n 12n 18)
vrsel0 rsel_in0 0 pulse(0 {vdd*searching} 5n 0.1n 0.1n 6.9n 1)
vrsel1 rsel_in1 0 pulse(0 {vdd*searching} 17n 0.1n 0.1n 6.9n 1)
vrsel2 rsel_in2 0 pulse(0 {vdd*searching} 29n 0.1n 0.1n 6.9n 1)
vrsel3 rsel_in3 0 pulse(0 {vdd*searching} 41n 0.1n 0.1n 6.9n 1)
vrsel4 rsel_in4 0 pulse(0 {vdd*searching} 53n 0.1n 0.1n 6.9n 1)
vrsel5 rsel_in5 0 pulse(0 {vdd*searching} 65n 0.1n 0.1n 6.9n 1)
vrsel6 rsel_in6 0 pulse(0 {vdd*searching} 77n 0.1n 0.1n 6.9n 1)
vrsel7 rsel_in7 0 pulse(0 {vdd*searching} 89n 0.1n 0.1n 6.9n 1)
vrsel8 rsel_in8 0 pulse(0 {vdd*searching} 101n 0.1n 0.1n 6.9n 1)
vrsel9 rsel_in9 0 pulse(0 {vdd*searching} 113n 0.1n 0.1n 6.9n 1)
vrsel10 rsel_in10 0 pulse(0 {vdd*searching} 125n 0.1n 0.1n 6.9n 1)
vrsel11 rsel_in11 0 pulse(0 {vdd*searching} 137n 0.1n 0.1n 6.9n 1)
vrsel12 rsel_in12 0 pulse(0 {vdd*searching} 149n 0.1n 0.1n 6.9n 1)
vrsel13 rsel_in13 0 pulse(0 {vdd*searching} 161n 0.1n 0.1n 6.9n 1)
vrsel14 rsel_in14 0 pulse(0 {vdd*searching} 173n 0.1n 0.1n 6.9n 1)
vrsel15 rsel_in15 0 pulse(0 {vdd*searching} 185n 0.1n 0.1n 6.9n 1)
vrsel16 rsel_in16 0 pulse(0 {vdd*searching} 197n 0.1n 0.1n 6.9n 1)
vrsel17 rsel_in17 0 pulse(0 {vdd*searching} 209n 0.1n 0.1n 6.9n 1)
vwsel wsel_in 0 pulse(0 {vdd*(1-searching)} 5n 0.1n 0.1n 9.9n 1)
vdata data_in 0 pwl(0 {vdd} 5n {vdd} 5.1n {searching ? vdd : vdd*bit} 25n {searching ? vdd : vdd*bit} 25.1n {hold_level})
* The write gates close over 1.5 to 2.5 ns after each falling edge. This idle source
* puts breakpoints 0.25 ns apart over each closing edge, because the coarse steps
* of the hold run otherwise leave a written 0 some 40 mV high. A search run moves
* them past its end.
vguide guide 0 pwl(0 0
+ 15n 0 15.25n 1 15.5n 0 15.75n 1 16n 0 16.25n 1 16.5n 0 16.75n 1 17n 0 17.25n 1 17.5n 0 17.75n 1 18n 0
+ ) td={searching ? 1 : 0}
rguide guide 0 1meg
xbgo go_in 0 0 vccd vccd read_go sky130_fd_sc_hd__buf_2
xbdata data_in 0 0 vccd vccd data sky130_fd_sc_hd__buf_2
rread0 rsel_in0 rsel0 500
rread1 rsel_in1 rsel1 500
rread2 rsel_in2 rsel2 500
rread3 rsel_in3 rsel3 500
rread4 rsel_in4 rsel4 500
rread5 rsel_in5 rsel5 500
rread6 rsel_in6 rsel6 500
rread7 rsel_in7 rsel7 500
rread8 rsel_in8 rsel8 500
rread9 rsel_in9 rsel9 500
rread10 rsel_in10 rsel10 500
rread11 rsel_in11 rsel11 500
rread12 rsel_in12 rsel12 500
rread13 rsel_in13 rsel13 500
rread14 rsel_in14 rsel14 500
rread15 rsel_in15 rsel15 500
rread16 rsel_in16 rsel16 500
rread17 rsel_in17 rsel17 500
* two buffers, nine rows each
xbwrite_even wsel_in 0 0 vccd vccd wsel_even sky130_fd_sc_hd__buf_2
xbwrite_odd wsel_in 0 0 vccd vccd wsel_odd sky130_fd_sc_hd__buf_2

* row drivers, timer and column
xwwl0 wsel_even wwl0 wwlb0 vdd 0 wwl_driver
xwwl1 wsel_odd wwl1 wwlb1 vdd 0 wwl_driver
xwwl2 wsel_even wwl2 wwlb2 vdd 0 wwl_driver
xwwl3 wsel_odd wwl3 wwlb3 vdd 0 wwl_driver
xwwl4 wsel_even wwl4 wwlb4 vdd 0 wwl_driver
xwwl5 wsel_odd wwl5 wwlb5 vdd 0 wwl_driver
xwwl6 wsel_even wwl6 wwlb6 vdd 0 wwl_driver
xwwl7 wsel_odd wwl7 wwlb7 vdd 0 wwl_driver
xwwl8 wsel_even wwl8 wwlb8 vdd 0 wwl_driver
xwwl9 wsel_odd wwl9 wwlb9 vdd 0 wwl_driver
xwwl10 wsel_even wwl10 wwlb10 vdd 0 wwl_driver
xwwl11 wsel_odd wwl11 wwlb11 vdd 0 wwl_driver
xwwl12 wsel_even wwl12 wwlb12 vdd 0 wwl_driver
xwwl13 wsel_odd wwl13 wwlb13 vdd 0 wwl_driver
xwwl14 wsel_even wwl14 wwlb14 vdd 0 wwl_driver
xwwl15 wsel_odd wwl15 wwlb15 vdd 0 wwl_driver
xrwl0 rsel0 pre rwl0 vdd 0 rwl_driver
xrwl1 rsel1 pre rwl1 vdd 0 rwl_driver
xrwl2 rsel2 pre rwl2 vdd 0 rwl_driver
xrwl3 rsel3 pre rwl3 vdd 0 rwl_driver
xrwl4 rsel4 pre rwl4 vdd 0 rwl_driver
xrwl5 rsel5 pre rwl5 vdd 0 rwl_driver
xrwl6 rsel6 pre rwl6 vdd 0 rwl_driver
xrwl7 rsel7 pre rwl7 vdd 0 rwl_driver
xrwl8 rsel8 pre rwl8 vdd 0 rwl_driver
xrwl9 rsel9 pre rwl9 vdd 0 rwl_driver
xrwl10 rsel10 pre rwl10 vdd 0 rwl_driver
xrwl11 rsel11 pre rwl11 vdd 0 rwl_driver
xrwl12 rsel12 pre rwl12 vdd 0 rwl_driver
xrwl13 rsel13 pre rwl13 vdd 0 rwl_driver
xrwl14 rsel14 pre rwl14 vdd 0 rwl_driver
xrwl15 rsel15 pre rwl15 vdd 0 rwl_driver
xtimer read_go rbl_replica pre pre_replica sae vdd 0 sense_timer
xreplica pre_replica rbl_replica vdd 0 replica
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out rbl wbl vdd 0 column

* Monitor and its row drivers, after every other device so that each of those
* keeps the mismatch draw that it had without them.
xmon wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl rbl vdd 0 monitor
xwwl16 wsel_even wwl16 wwlb16 vdd 0 wwl_driver
xwwl17 wsel_odd wwl17 wwlb17 vdd 0 wwl_driver
xrwl16 rsel16 pre rwl16 vdd 0 rwl_driver
xrwl17 rsel17 pre rwl17 vdd 0 rwl_driver

* The other fifteen columns load the row and read buses. Per drawn column: 1.5 fF
* of wire and 2 fF of gate on each WWL and WWLB, 1.3 fF of wire and 0.5 fF of
* device on RWL, about 9 fF on pre and 8.5 fF on sae. The core drives each
* monitor row with one driver sixteen times wwl_driver, so this monitor's
* wwl_driver is its sixteenth share and carries no other column.
cpre_rest pre 0 135f
csae_rest sae 0 128f
cwwl_rest0 wwl0 0 52f
cwwlb_rest0 wwlb0 0 51f
crwl_rest0 rwl0 0 27f
cwwl_rest1 wwl1 0 52f
cwwlb_rest1 wwlb1 0 51f
crwl_rest1 rwl1 0 27f
cwwl_rest2 wwl2 0 52f
cwwlb_rest2 wwlb2 0 51f
crwl_rest2 rwl2 0 27f
cwwl_rest3 wwl3 0 52f
cwwlb_rest3 wwlb3 0 51f
crwl_rest3 rwl3 0 27f
cwwl_rest4 wwl4 0 52f
cwwlb_rest4 wwlb4 0 51f
crwl_rest4 rwl4 0 27f
cwwl_rest5 wwl5 0 52f
cwwlb_rest5 wwlb5 0 51f
crwl_rest5 rwl5 0 27f
cwwl_rest6 wwl6 0 52f
cwwlb_rest6 wwlb6 0 51f
crwl_rest6 rwl6 0 27f
cwwl_rest7 wwl7 0 52f
cwwlb_rest7 wwlb7 0 51f
crwl_rest7 rwl7 0 27f
cwwl_rest8 wwl8 0 52f
cwwlb_rest8 wwlb8 0 51f
crwl_rest8 rwl8 0 27f
cwwl_rest9 wwl9 0 52f
cwwlb_rest9 wwlb9 0 51f
crwl_rest9 rwl9 0 27f
cwwl_rest10 wwl10 0 52f
cwwlb_rest10 wwlb10 0 51f
crwl_rest10 rwl10 0 27f
cwwl_rest11 wwl11 0 52f
cwwlb_rest11 wwlb11 0 51f
crwl_rest11 rwl11 0 27f
cwwl_rest12 wwl12 0 52f
cwwlb_rest12 wwlb12 0 51f
crwl_rest12 rwl12 0 27f
cwwl_rest13 wwl13 0 52f
cwwlb_rest13 wwlb13 0 51f
crwl_rest13 rwl13 0 27f
cwwl_rest14 wwl14 0 52f
cwwlb_rest14 wwlb14 0 51f
crwl_rest14 rwl14 0 27f
cwwl_rest15 wwl15 0 52f
cwwlb_rest15 wwlb15 0 51f
crwl_rest15 rwl15 0 27f
crwl_rest16 rwl16 0 27f
crwl_rest17 rwl17 0 27f

* Storage nodes: in a search each cell starts at its own trial fraction of vdd, and
* in a hold run at the opposite of the bit that is written, so the write must move it.
.param fraction0=0.55 fraction1=0.65 fraction2=0.55 fraction3=0.65 fraction4=0.55 fraction5=0.65 fraction6=0.55 fraction7=0.65
.param fraction8=0.55 fraction9=0.65 fraction10=0.55 fraction11=0.65 fraction12=0.55 fraction13=0.65 fraction14=0.55 fraction15=0.65
.param fraction16=0.55 fraction17=0.65
.param start0 = {searching ? fraction0*vdd : (1-bit)*vdd}
.param start1 = {searching ? fraction1*vdd : (1-bit)*vdd}
.param start2 = {searching ? fraction2*vdd : (1-bit)*vdd}
.param start3 = {searching ? fraction3*vdd : (1-bit)*vdd}
.param start4 = {searching ? fraction4*vdd : (1-bit)*vdd}
.param start5 = {searching ? fraction5*vdd : (1-bit)*vdd}
.param start6 = {searching ? fraction6*vdd : (1-bit)*vdd}
.param start7 = {searching ? fraction7*vdd : (1-bit)*vdd}
.param start8 = {searching ? fraction8*vdd : (1-bit)*vdd}
.param start9 = {searching ? fraction9*vdd : (1-bit)*vdd}
.param start10 = {searching ? fraction10*vdd : (1-bit)*vdd}
.param start11 = {searching ? fraction11*vdd : (1-bit)*vdd}
.param start12 = {searching ? fraction12*vdd : (1-bit)*vdd}
.param start13 = {searching ? fraction13*vdd : (1-bit)*vdd}
.param start14 = {searching ? fraction14*vdd : (1-bit)*vdd}
.param start15 = {searching ? fraction15*vdd : (1-bit)*vdd}
.param start16 = {searching ? fraction16*vdd : (1-bit)*vdd}
.param start17 = {searching ? fraction17*vdd : (1-bit)*vdd}
.ic v(xcol.xcell0.sn)={start0} v(xcol.xcell1.sn)={start1} v(xcol.xcell2.sn)={start2} v(xcol.xcell3.sn)={start3}
+ v(xcol.xcell4.sn)={start4} v(xcol.xcell5.sn)={start5} v(xcol.xcell6.sn)={start6} v(xcol.xcell7.sn)={start7}
+ v(xcol.xcell8.sn)={start8} v(xcol.xcell9.sn)={start9} v(xcol.xcell10.sn)={start10} v(xcol.xcell11.sn)={start11}
+ v(xcol.xcell12.sn)={start12} v(xcol.xcell13.sn)={start13} v(xcol.xcell14.sn)={start14} v(xcol.xcell15.sn)={start15}
+ v(xmon.sn16)={start16} v(xmon.sn17)={start17}
.save v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn) v(xmon.sn16) v(xmon.sn17) v(out) v(sae) v(vdd) v(rbl) v(xcol.xsense.ref)


.control
* Decision level search
* Every step reads rows 0 to 15 and the monitor rows 16 and 17 in turn. A read
* gives the cell's bit and its margin, RBL less the sampled reference as SAE
* rises. The amplifier decides every read of the column against one threshold,
* which lies between the largest margin read as a 1 and the smallest read as a 0
* in rows 0 to 15. The monitors are placed against that threshold and leave it
* and the column's slope alone, so the array's levels keep their meaning. Each
* cell keeps the highest node level read as a 0 and the lowest read as a 1, with
* their margins.
* Step 1 reads even rows at 0.55 of vdd and odd rows at 0.65, which gives one
* slope of margin against level for the column. Step 2 moves each cell along
* that slope to the threshold, taken as 80 mV within its bracket, with even rows
* 15 mV above and odd rows 15 mV below so that the reads straddle it. Step 3
* goes where the line through the cell's two bracket reads meets the threshold,
* 6 mV towards the wider part of the bracket, or 25 mV past the estimate for a
* cell read on one side only. The level is where that line meets the threshold
* after the third read. A fourth step runs only if some cell still has one side.
* Against a search of eight halvings, three steps came within 8 mV on every
* cell of ten runs (doc/notes/level_search.rst).
* A read is taken at the node level at the start of its cycle, and the next
* start is corrected by the drift seen there.
let faults = 0
let parity = vector(18)
let parity = parity - 2*floor(parity/2)
let monitor = vector(18)*0
let monitor[16] = 1
let monitor[17] = 1
let array = 1 - monitor
let even = array*(1 - parity)
let odd = array*parity
let trial = 0.55 + 0.1*parity
let dither = 15e-3 - 30e-3*parity
let slope = 1
let start = vector(18)*0
let drift = vector(18)*0
let node = vector(18)*0
let margin = vector(18)*0
let bit = vector(18)*0
let low = vector(18)*0
let high = vector(18)*0
let margin_low = vector(18)*0
let margin_high = vector(18)*0
let read_low = vector(18)*0
let read_high = vector(18)*0
let target = vector(18)*0
let estimate = vector(18)*0
let width = vector(18)*0
let theta_low = -10
let theta_high = 10
let theta = 0
let vsupply = 0
let half = 0
let step = 0
repeat 4
  let step = step + 1
  * the deck's own fractions are those of the first step
  if step gt 1
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
      let value = trial[$cell]
      alterparam fraction$cell = $&value
    end
    reset
  end
  tran 0.1n 221n 0 0.5n
  if step = 1
    let vsupply = v(vdd)[0]
    let half = vsupply/2
    let low = vector(18)*0 + 0.25*vsupply
    let high = vector(18)*0 + 0.95*vsupply
    let start = trial*vsupply
  end

  * margin as SAE rises, bit 1 ns before the next cycle
  * SAE rises once in the first 6.5 ns of a read and stays high until then.
  let sae_low = v(sae) lt half
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let edge = 5e-9 + 12e-9*$cell
    let window = (time ge edge)*(time lt (edge + 6.5e-9))
    let at_edge = length(time)*mean(time lt edge)
    let at_sample = length(time)*mean(time lt (edge + 11e-9))
    let at_rise = at_edge + length(time)*mean(window*sae_low)
    if at_rise ge (at_edge + length(time)*mean(window))
      let faults = faults + 1
    else
      let fraction = (half - v(sae)[at_rise - 1])/(v(sae)[at_rise] - v(sae)[at_rise - 1])
      let before = v(rbl)[at_rise - 1] - v(xcol.xsense.ref)[at_rise - 1]
      let after = v(rbl)[at_rise] - v(xcol.xsense.ref)[at_rise]
      let margin[$cell] = before + fraction*(after - before)
    end
    let bit[$cell] = v(out)[at_sample] gt half
    let faults = faults + (abs(v(out)[at_sample] - half) lt 0.3*vsupply)
  end
  let node[0] = v(xcol.xcell0.sn)[length(time)*mean(time lt 5e-9)]
  let node[1] = v(xcol.xcell1.sn)[length(time)*mean(time lt 17e-9)]
  let node[2] = v(xcol.xcell2.sn)[length(time)*mean(time lt 29e-9)]
  let node[3] = v(xcol.xcell3.sn)[length(time)*mean(time lt 41e-9)]
  let node[4] = v(xcol.xcell4.sn)[length(time)*mean(time lt 53e-9)]
  let node[5] = v(xcol.xcell5.sn)[length(time)*mean(time lt 65e-9)]
  let node[6] = v(xcol.xcell6.sn)[length(time)*mean(time lt 77e-9)]
  let node[7] = v(xcol.xcell7.sn)[length(time)*mean(time lt 89e-9)]
  let node[8] = v(xcol.xcell8.sn)[length(time)*mean(time lt 101e-9)]
  let node[9] = v(xcol.xcell9.sn)[length(time)*mean(time lt 113e-9)]
  let node[10] = v(xcol.xcell10.sn)[length(time)*mean(time lt 125e-9)]
  let node[11] = v(xcol.xcell11.sn)[length(time)*mean(time lt 137e-9)]
  let node[12] = v(xcol.xcell12.sn)[length(time)*mean(time lt 149e-9)]
  let node[13] = v(xcol.xcell13.sn)[length(time)*mean(time lt 161e-9)]
  let node[14] = v(xcol.xcell14.sn)[length(time)*mean(time lt 173e-9)]
  let node[15] = v(xcol.xcell15.sn)[length(time)*mean(time lt 185e-9)]
  let node[16] = v(xmon.sn16)[length(time)*mean(time lt 197e-9)]
  let node[17] = v(xmon.sn17)[length(time)*mean(time lt 209e-9)]
  let drift = node - start

  * brackets and threshold over every read so far
  let high = bit*node + (1 - bit)*high
  let margin_high = bit*margin + (1 - bit)*margin_high
  let read_high = bit + (1 - bit)*read_high
  let low = (1 - bit)*node + bit*low
  let margin_low = (1 - bit)*margin + bit*margin_low
  let read_low = (1 - bit) + bit*read_low
  let theta_low = max(theta_low, vecmax(array*(bit*margin - (1 - bit)*10) - monitor*10))
  let theta_high = min(theta_high, vecmin(array*((1 - bit)*margin + bit*10) + monitor*10))
  let theta = (theta_low + theta_high)/2
  if step = 1
    let theta = min(max(0.08, theta_low), theta_high)
    let slope = (mean(even*margin) - mean(odd*margin))/(mean(odd*node) - mean(even*node))
    let slope = min(max(slope, 0.5), 3)
  end
  let width = high - low

  * estimate, then the next trial
  let both = read_low*read_high*(margin_low gt margin_high)
  let only_low = read_low*(1 - read_high)
  let only_high = read_high*(1 - read_low)
  let secant = low + (margin_low - theta)/(margin_low - margin_high + (1 - both))*width
  let estimate = both*secant + only_low*(low + (margin_low - theta)/slope) + only_high*(high + (margin_high - theta)/slope)
  let estimate = estimate + (1 - both - only_low - only_high)*(low + high)/2
  if step ge 3
    if mean(read_low*read_high) = 1
      break
    end
  end
  let side = ((high - estimate) gt (estimate - low))*2 - 1
  let reach = 6e-3 + (only_low + only_high)*19e-3
  let target = estimate + (step ge 2)*reach*side + (step = 1)*dither
  let guard = width/8 - (step = 1)*width/16
  let target = max(target, low + guard)
  let target = min(target, high - guard)
  let start = target - drift
  let trial = start/vsupply
end

if faults > 0
  echo no decision level: a read without SAE or with the output between the rails
else
  let level = max(min(estimate, high), low)
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if read_low[$cell]*read_high[$cell]
      let decision_level_v$cell = level[$cell]
      print decision_level_v$cell
    else
      echo no decision level for cell $cell: it was read on one side only
    end
  end
  let decision_level_lowest_v = vecmin(level[0,15])
  let decision_level_highest_v = vecmax(level[0,15])
  let threshold_low_mv = theta_low*1e3
  let threshold_high_mv = theta_high*1e3
  let bracket_widest_mv = vecmax(width[0,15])*1e3
  print decision_level_lowest_v decision_level_highest_v threshold_low_mv threshold_high_mv bracket_widest_mv
  if read_low[16]*read_high[16]
    let monitor_level_m1_v = level[16]
    print monitor_level_m1_v
  else
    echo monitor M1 was read on one side only and has no level
  end
  if read_low[17]*read_high[17]
    let monitor_level_m0_v = level[17]
    print monitor_level_m0_v
  else
    echo monitor M0 was read on one side only and has no level
  end
end

* Hold decay: write 0s and hold for 4 ms with every WBL at vdd (the 0s decay), then
* write 1s and hold with every WBL at ground (the 1s decay). The record starts at
* 30 ns, once WBL has reached its hold level. Both monitors take the same word, and
* each run keeps the one whose state decays (M0, then M1).
alterparam searching=0
alterparam hold_data=1
reset
tran 1u 4.00003m 30n 10u
write hold_vdd.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn) v(xmon.sn17)
alterparam hold_data=0
reset
tran 1u 4.00003m 30n 10u
write hold_gnd.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn) v(xmon.sn16)
.endc

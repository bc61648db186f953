* Sense amplifier input-referred noise in the integration phase, from .noise
.include vref.spice

* KLU breaks .noise, so this deck keeps to the Sparse solver.
.options sparse

vdd vdd 0 {vdd}

* First part of the integration phase, held for .noise: SAE high, both inputs at
* the reference level, and the pair's drains x1 and x2 held 0.2 V under vdd, where
* the pair is in saturation and its noise is integrated onto x1 and x2. o1 and o2
* are held at the same level, so the cross-coupled NMOS carry nothing. The held
* drain currents are the output, sensed through noiseless transresistances of
* 1 kOhm. The reference is forced at its node with pre high, so the switch and
* its kT/C stay out of this figure.
vin rbl_held 0 dc {vref_level} ac 1
vref_held xheld.ref 0 {vref_level}
vpre_held pre_held 0 {vdd}
vsae_held sae_held 0 {vdd}
xheld rbl_held vdd pre_held sae_held out_held vdd 0 sense_amp
vx1 xheld.x1 0 {vdd - 0.2}
vx2 xheld.x2 0 {vdd - 0.2}
vo1 xheld.o1 0 {vdd - 0.2}
vo2 xheld.o2 0 {vdd - 0.2}
hsense1 i1 0 vx1 1k
hsense2 i2 0 vx2 1k

* Free-running copy for the length of the integration phase: inputs equal,
* SAE rising at 1 ns through 200 Ohm as in the speed bench
vref_free vref_free 0 {vref_level}
vpre_free pre_free_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
rpre_free pre_free_source pre_free 200
vsae_free sae_free_source 0 pwl(0 0 1n 0 1.1n {vdd})
rsae_free sae_free_source sae_free 200
xfree vref_free vref_free pre_free sae_free out_free vdd 0 sense_amp

.control
noise v(i1,i2) vin dec 20 1meg 10g
setplot noise1
let at_1g = length(frequency)*mean(frequency lt 1e9)
let noise_density_nv = inoise_spectrum[at_1g]*1e9
let noise_density_1m_nv = inoise_spectrum[0]*1e9
print noise_density_nv noise_density_1m_nv
set density = "$&noise_density_nv"

* The integration phase ends when the mean of o1 and o2 has fallen by 0.4 V,
* about where the PMOS pair turns on and regeneration takes over.
tran 2p 3n
let common = (v(xfree.o1) + v(xfree.o2))/2
let threshold = v(vdd)[0] - 0.4
meas tran t_sae when v(sae_free)='v(vdd)/2' rise=1
meas tran t_end when common=$&threshold fall=1
let integration_ps = (t_end - t_sae)*1e12
print integration_ps

* White noise integrated over a window T has a noise bandwidth of 1/(2T).
let noise_input_uv = $density*1e-9/sqrt(2*(t_end - t_sae))*1e6
print noise_input_uv
.endc

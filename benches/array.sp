* rotatingtap array bench: tap, Cf, integrator-input and mirror-pair capacitances of rt_array from .ac currents

.param level=0.6

* Floating dummy plates of a drawn array get a DC path through rshunt. Only the imaginary part of each
* current is read, so the shunt conductance does not enter any capacitance.
.options rshunt=1e12

* ARRAY
xarray tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 bp bn fip fop fin fon 0 rt_array

* PLATE SOURCES
vbp bp 0 dc {level} ac 1
vbn bn 0 dc {level} ac 1
vfop fop 0 dc {level} ac 0
vfon fon 0 dc {level} ac 0
vfip fip 0 dc {level} ac 0
vfin fin 0 dc {level} ac 0
vtp0 tp0 0 dc {level} ac 0
vtp1 tp1 0 dc {level} ac 0
vtp2 tp2 0 dc {level} ac 0
vtp3 tp3 0 dc {level} ac 0
vtp4 tp4 0 dc {level} ac 0
vtn0 tn0 0 dc {level} ac 0
vtn1 tn1 0 dc {level} ac 0
vtn2 tn2 0 dc {level} ac 0
vtn3 tn3 0 dc {level} ac 0
vtn4 tn4 0 dc {level} ac 0

.control
let omega = 2*pi*1e6

* TAPS FROM THE BOTTOM NODES
ac lin 1 1e6 1e6
let c_tap0_p = imag(i(vtp0))/omega
let c_tap1_p = imag(i(vtp1))/omega
let c_tap2_p = imag(i(vtp2))/omega
let c_tap3_p = imag(i(vtp3))/omega
let c_tap4_p = imag(i(vtp4))/omega
let c_tap0_n = imag(i(vtn0))/omega
let c_tap1_n = imag(i(vtn1))/omega
let c_tap2_n = imag(i(vtn2))/omega
let c_tap3_n = imag(i(vtn3))/omega
let c_tap4_n = imag(i(vtn4))/omega
print c_tap0_p c_tap1_p c_tap2_p c_tap3_p c_tap4_p c_tap0_n c_tap1_n c_tap2_n c_tap3_n c_tap4_n

* CF FROM ITS BOTTOM PLATE
alter vbp acmag = 0
alter vbn acmag = 0
alter vfop acmag = 1
alter vfon acmag = 1
ac lin 1 1e6 1e6
let c_cf_p = imag(i(vfip))/omega
let c_cf_n = imag(i(vfin))/omega
print c_cf_p c_cf_n

* INTEGRATOR INPUT
* Everything on the Cf top plate but Cf itself: the drive current less the Cf bottom plate current.
alter vfop acmag = 0
alter vfon acmag = 0
alter vfip acmag = 1
alter vfin acmag = 1
ac lin 1 1e6 1e6
let c_input_p = -imag(i(vfip))/omega - imag(i(vfop))/omega
let c_input_n = -imag(i(vfin))/omega - imag(i(vfon))/omega
print c_input_p c_input_n

* TAP TOPS
* One top plate at a time, so that its couplings to the other tops count: the drive current less the
* current of its own bottom plate.
alter vfip acmag = 0
alter vfin acmag = 0
foreach side p n
  foreach k 0 1 2 3 4
    alter vt{$side}{$k} acmag = 1
    ac lin 1 1e6 1e6
    let c_top{$k}_{$side} = -imag(i(vt{$side}{$k}))/omega - imag(i(vb{$side}))/omega
    print c_top{$k}_{$side}
    alter vt{$side}{$k} acmag = 0
  end
end

* BUFFER TO INTEGRATOR OUTPUT COUPLING
alter vbp acmag = 1
ac lin 1 1e6 1e6
let c_bp_fop = imag(i(vfop))/omega
let c_bp_fon = imag(i(vfon))/omega
print c_bp_fop c_bp_fon
alter vbp acmag = 0
alter vbn acmag = 1
ac lin 1 1e6 1e6
let c_bn_fop = imag(i(vfop))/omega
let c_bn_fon = imag(i(vfon))/omega
print c_bn_fop c_bn_fon
.endc

.end

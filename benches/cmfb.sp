laktrim common-mode loop phase margin
* The amplifier is built here from its leaves, as in laktrim_core, so that
* the common-mode loop can be broken at vcmfb between the error amplifier
* (vcmfb_drive) and the PMOS loads (vcmfb_load). Tian's double injection
* gives the loop gain without loading either side.

* supplies and references
vdd vdd 0 {vdd}
vcm vcm_src 0 2.0
rcm vcm_src vcm 100
iref 0 iref 20u

* amplifier at mid-scale code, switches open
xbias vdd 0 iref ce vgnc vbpc vsw nct vb vbw wc ibc bias
xpair c1 c2 inp inn e1 e2 ce 0 input_pair
xtrim e1 e2 vb vsw vbw wc 0 0 vsw 0 vsw 0 vsw 0 vsw 0 vsw vsw 0 vsw 0 trim_array
xload vdd 0 outp outn c1 c2 vgnc vbpc vcmfb_load iref vbpl cascode_load
xcmfb vdd 0 outp outn vcm vcmfb_drive vbpc nct vbpl cmfb
xneut outp outn inp inn c1 c2 neutralise
xbc vdd 0 ibc inp inn base_cancel
xinsw vdd 0 inp inn vcm 0 vdd input_switch
xreset vdd 0 outp outn 0 vdd output_reset

* estimated wires between the blocks, as in laktrim_core
cw_e1 e1 0 30f
cw_e2 e2 0 30f
cw_c1 c1 0 40f
cw_c2 c2 0 40f
cw_vb vb 0 30f
cw_vbw vbw 0 20f
cw_wc wc 0 20f

* loop break
vinject vcmfb_load vcmfb_drive dc 0 ac 1
iinject 0 vcmfb_load dc 0 ac 0

* differential DC feedback, 2 pF loads
lfp outn inp 1e9
lfn outp inn 1e9
cloadp outp 0 2p
cloadn outn 0 2p

.control
* Newton first, gmin stepping only if it fails: gmin stepping alone loses
* this operating point at a few supplies near 3.3 V
option noopiter=0
op
ac dec 40 1e3 1e10
let tv = -v(vcmfb_drive)/v(vcmfb_load)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1e3 1e10
let ti = i(vinject)/(1 - i(vinject))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = vdb(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1e3
meas ac cm_ugb when loop_db=0
meas ac cm_phase find loop_phase when loop_db=0
let pm_deg = 180 + cm_phase
echo "pm_deg = $&pm_deg"
.endc
.end

* laktrim_core: the analog macro below the calibration logic. Its control
* inputs and the decision output are 0/vddd logic nets.

.subckt laktrim_core vdd vddd vss inp inn outp outn vcm iref
+ cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5 half_on_e1 decision

* amplifier
xbias vdd vss iref ce vgnc vbpc vsw nct vb vbw wc ibc bias
xpair c1 c2 inp inn e1 e2 ce vss input_pair
xtrim e1 e2 vb vsw vbw wc vss t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b h hb trim_array
xload vdd vss outp outn c1 c2 vgnc vbpc vcmfb iref vbpl cascode_load
xcmfb vdd vss outp outn vcm vcmfb vbpc nct vbpl cmfb
xneut outp outn inp inn c1 c2 neutralise
xbc vdd vss ibc inp inn base_cancel

* estimated wires between the blocks; the drawn pair and trim array carry
* their own wiring in their extracted netlists
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_c1 c1 vss 40f
cw_c2 c2 vss 40f
cw_vb vb vss 30f
cw_vbw vbw vss 20f
cw_wc wc vss 20f

* calibration switches
xinsw vdd vss inp inn vcm sw swb input_switch
xreset vdd vss outp outn rst rstb output_reset

* comparator, second translator only balances the latch load
xlatch vdd vss strobe_hv outp outn sap san strongarm
xdown sap vddd vss decision level_down
xdownb san vddd vss decision_b level_down

* control shifters at vdd
xup_cal cal vddd vdd vss sw swb level_up
xup_rst amp_rst vddd vdd vss rst rstb level_up
xup_strobe strobe vddd vdd vss strobe_hv strobe_hvb level_up

* code and half step shifters on the switch rail, which collapses with the
* trim current, so a steering gate can never rise above it
xup_t0 trim0 vddd vsw vss t0 t0b level_up
xup_t1 trim1 vddd vsw vss t1 t1b level_up
xup_t2 trim2 vddd vsw vss t2 t2b level_up
xup_t3 trim3 vddd vsw vss t3 t3b level_up
xup_t4 trim4 vddd vsw vss t4 t4b level_up
xup_t5 trim5 vddd vsw vss t5 t5b level_up
xup_half half_on_e1 vddd vsw vss h hb level_up

.ends laktrim_core

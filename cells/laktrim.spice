* laktrim: the macro. The deck that instances it defines the d_cosim model
* laktrim_cal_image, because only the deck knows where the compiled logic is.

.include laktrim_core.spice
.include laktrim_logic.spice

.subckt laktrim vdd vddd vss inp inn outp outn vcm iref clk rst_n done
+ trim0 trim1 trim2 trim3 trim4 trim5

xcore vdd vddd vss inp inn outp outn vcm iref
+ cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5 half_on_e1 decision laktrim_core

xlogic clk rst_n decision cal amp_rst strobe trim0 trim1 trim2 trim3 trim4 trim5
+ half_on_e1 done vddd vss laktrim_logic

.ends laktrim

laktrim trim search on the transistors with ideal-sign decisions
.include $ROOT/benches/trim_setup.inc

.control

* before the search: mid-scale code, half step on e1, loop closed
.include $ROOT/benches/trim_held.inc
op
* later operating points try Newton first and fall back to gmin stepping
option noopiter=0
let untrimmed_mv = 1000*(v(inp)-v(inn))
echo "untrimmed_mv = $&untrimmed_mv"

.include $ROOT/benches/trim_search.inc

op
let offset_mv = abs(1000*(v(inp)-v(inn)))
echo "offset_mv = $&offset_mv"

* input bias current through vicp and vicn, positive into the pin
let input_current_p_ua = 1e6 * i(vicp)
let input_current_n_ua = 1e6 * i(vicn)
let pins = vector(2)
let pins[0] = abs(input_current_p_ua)
let pins[1] = abs(input_current_n_ua)
let input_current_ua = vecmax(pins)
let input_offset_current_na = 1e3 * (input_current_p_ua - input_current_n_ua)
echo "input_current_ua = $&input_current_ua"
echo "input_current_p_ua = $&input_current_p_ua"
echo "input_current_n_ua = $&input_current_n_ua"
echo "input_offset_current_na = $&input_offset_current_na"

* outputs' common mode against vcm
let output_cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "output_cm_mv = $&output_cm_mv"
.endc
.end

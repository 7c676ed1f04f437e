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
.endc
.end

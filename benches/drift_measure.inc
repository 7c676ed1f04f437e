.include $ROOT/benches/trim_search.inc

op
let offset_27_uv = 1e6*(v(inp)-v(inn))
echo "offset_27_uv = $&offset_27_uv"
set offset_27 = "$&offset_27_uv"

option temp=0
op
let offset_0_uv = 1e6*(v(inp)-v(inn))
echo "offset_0_uv = $&offset_0_uv"
set offset_0 = "$&offset_0_uv"

option temp=100
op
let offset_100_uv = 1e6*(v(inp)-v(inn))
echo "offset_100_uv = $&offset_100_uv"
set offset_100 = "$&offset_100_uv"

* endpoint slopes, each plot holds one operating point so the values
* travel as variables
let cold_uv_per_c = abs($offset_0 - $offset_27)/27
let hot_uv_per_c = abs($offset_100 - $offset_27)/73
echo "cold_uv_per_c = $&cold_uv_per_c"
echo "hot_uv_per_c = $&hot_uv_per_c"

* search with the inputs shorted and the loop open, MSB first; a bit is
* cleared when the trimmed offset comes out positive. Values cross the
* operating points as variables, since each op opens a plot of its own.
* Points after the first try Newton first (noopiter off) and fall back to
* gmin stepping: with gmin stepping alone, one CI draw lost a point.
alter vhalf dc = 0
alter vcal dc = 1
alter rfp = 1e12
alter rfn = 1e12
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  option noopiter=0
  if v(outp) < v(outn)
    set code = $trial
  end
end
alter vcode dc = $code
echo "code = $code"

.include $ROOT/benches/trim_held.inc

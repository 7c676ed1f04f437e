* search with the inputs shorted and the loop open, MSB first; a bit is
* cleared when the trimmed offset comes out positive
alterparam half=0
alterparam cal=1
alterparam rfb=1e12
set code = 0

alterparam b5=1
reset
op
if v(outp) > v(outn)
  alterparam b5=0
else
  set code = "$code + 32"
end

alterparam b4=1
reset
op
if v(outp) > v(outn)
  alterparam b4=0
else
  set code = "$code + 16"
end

alterparam b3=1
reset
op
if v(outp) > v(outn)
  alterparam b3=0
else
  set code = "$code + 8"
end

alterparam b2=1
reset
op
if v(outp) > v(outn)
  alterparam b2=0
else
  set code = "$code + 4"
end

alterparam b1=1
reset
op
if v(outp) > v(outn)
  alterparam b1=0
else
  set code = "$code + 2"
end

alterparam b0=1
reset
op
if v(outp) > v(outn)
  alterparam b0=0
else
  set code = "$code + 1"
end
let code = $code
echo "code = $&code"

* code held, half step to e1, loop closed
alterparam half=1
alterparam cal=0
alterparam rfb=1k
reset

# N+ 21 um from a tie, and another 19 um from a tie
load latchup
box 0um 0um 0.5um 1um
paint ndiff
box 21.5um 0um 23.5um 1um
paint psubdiff
box 200um 0um 200.5um 1um
paint ndiff
box 219.5um 0um 221.5um 1um
paint psubdiff
save latchup
gds write latchup.gds
quit -noprompt

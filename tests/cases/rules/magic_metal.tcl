# a wide Metal1 line with a neighbour at 0.2 um over a 1.5 um run, placed
# turned, mirrored and both
load pair
box 0um 0um 0.4um 2um
paint metal1
box 0.6um 0.5um 0.8um 3.5um
paint metal1
save pair

# 0.5 um Metal2 with a neighbour at 0.23 um
load metal
box 50um 0um 50.5um 2um
paint metal2
box 50.73um 0um 50.93um 2um
paint metal2
box 0um 0um 0um 0um
getcell pair
box 10um 0um 10um 0um
getcell pair 90
box 20um 0um 20um 0um
getcell pair v
box 30um 0um 30um 0um
getcell pair 270h
save metal
gds write metal.gds
quit -noprompt

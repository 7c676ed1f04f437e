* held state after done: half step on e1, cal low, loop closed
alter vhalf dc = 1
alter vcal dc = 0
alter rfp = 1k
alter rfn = 1k

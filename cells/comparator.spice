* ---------------------------------------------------------------------------
* comparator.spice  preamp, StrongARM and SR latch in series
* ---------------------------------------------------------------------------

.subckt comparator a b c d clk vbn q vdd vss

xpreamp a b c d preampp preampn vbn vdd vss preamp
xstrongarm preampp preampn clk latchp latchn vdd vss strongarm
xsrlatch latchn latchp q qb vdd vss srlatch

* ---- wires ----------------------------------------------------------------
cpreampp preampp vss 2f  $ wire estimate
cpreampn preampn vss 2f  $ wire estimate
clatchp  latchp  vss 1f  $ wire estimate
clatchn  latchn  vss 1f  $ wire estimate
* qb carries the same load as q, so the latch stays symmetric
cq       q       vss 2f  $ wire estimate
cqb      qb      vss 2f  $ wire estimate

.ends comparator

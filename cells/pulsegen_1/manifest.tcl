# pulsegen_1: a sequential cell; pulse: a pulse generator (a high pulse on P at each rising CLK).
# kit: no kit cell generates pulses; the hd clock buffer is named for the Liberty grid (its own
# grid is narrower: 6 fF, 0.3 ns, views/liberty/dynamic.tcl). Limits, proven by make check
# (bench/sequentials.tcl) and stated in its Liberty: its pulse, driving one plat_1, is 140 to
# 600 ps wide at tt, ss 100 C, ss -40 C and ff -40 C (measured 147-486 ps: ds333 at ff the
# shortest, ds272 at ss 100 C the longest), at least 1.5x the shortest pulse plat_1 captures
# there (measured 1.73x or more, ds333 ff). Its model has no delay: the width is the Liberty's.
# dont_use: only a design with pulsed latches instantiates it.
dict create \
    role     seq \
    kit      {hd sky130_fd_sc_hd__clkbuf_1 hs sky130_fd_sc_hs__clkbuf_1} \
    pulse    {clock CLK out P} \
    limits   {pulse_ps {140 600} pulse_margin 1.5} \
    dont_use 1

* Bench clocks as repeating PULSE sources, which drop the breakpoint at the end of some edges.
vp1 p1_unit 0 dc 1 pulse(1 0 {p1_end} {edge} {edge} {period-p1_end-2*edge} {period})
vp2 p2_unit 0 dc 0 pulse(0 1 {p2_start} {edge} {edge} {p2_end-p2_start-edge} {period})

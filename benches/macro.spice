* The sensor and the macro as the chip uses it, with the comparator's output load.
xsensor rdrv sp sn vss sensor accel={accel} imbalance={imbalance}
xdut vdd vss ibias p1 p2 rdrv sp sn outp outn cmp swap
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 gain4 gain3 gain2 gain1 gain0 sense_top
ccmp_load cmp 0 20f

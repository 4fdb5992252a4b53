from dev import inv, mos, write

L = []
w = L.append
w(".subckt clockgen p1_in p2_in p1 p1b p2 p2b drv drvb clk_cmp vdd vss")
w("")

def phase(x, note_in, note_out):
    w(f"* {x.upper()} INPUT BUFFER")
    L.extend(inv(f"{x}a", f"{x}_in", f"{x}_in_b", 0.5, 1.0, note=note_in))
    L.extend(inv(f"{x}b", f"{x}_in_b", f"{x}_int", 1.0, 2.0, note="split, latch and clock fanout"))
    w("")
    w(f"* {x.upper()} COMPLEMENT SPLIT")
    w("* The pass gate stands in for one inverter delay, so the true and complement outputs switch together.")
    L.extend(inv(f"{x}c", f"{x}_int", f"{x}_early_b", 1.0, 2.0))
    w(mos(f"XMN{x}d", "n", f"{x}_int", "vdd", f"{x}_late", "vss", 1.0, note="always on, one inverter delay"))
    w(mos(f"XMP{x}d", "p", f"{x}_int", "vss", f"{x}_late", "vdd", 2.0))
    L.extend(inv(f"{x}e", f"{x}_early_b", x, 3.0, 6.0, ngn=2, ngp=2, note=note_out))
    L.extend(inv(f"{x}f", f"{x}_late", f"{x}b", 3.0, 6.0, ngn=2, ngp=2))
    w("")

phase("p1", "light load on the 100 ohm source", "reset switch and cmfb gates, about 0.1 pF")
phase("p2", "light load on the 100 ohm source", "cmfb switch gates")

w("* COMPARATOR CLOCK")
L.extend(inv("k1", "p2_int", "clk_cmp_b", 1.0, 2.0))
L.extend(inv("k2", "clk_cmp_b", "clk_cmp", 2.0, 4.0, note="StrongARM clock gates"))
w("")

w("* DRV LATCH")
w("* NOR latch, set by P2 and cleared by P1. The phases never overlap, so both inputs are never high together.")
w(mos("XMNl1", "n", "latch_q", "p1_int", "vss", "vss", 0.5, note="drives only the split stage"))
w(mos("XMNl2", "n", "latch_q", "latch_qb", "vss", "vss", 0.5))
w(mos("XMPl1", "p", "latch_q_mid", "p1_int", "vdd", "vdd", 2.0, note="series pair, four times the NMOS"))
w(mos("XMPl2", "p", "latch_q", "latch_qb", "latch_q_mid", "vdd", 2.0))
w(mos("XMNl3", "n", "latch_qb", "p2_int", "vss", "vss", 0.5))
w(mos("XMNl4", "n", "latch_qb", "latch_q", "vss", "vss", 0.5))
w(mos("XMPl3", "p", "latch_qb_mid", "p2_int", "vdd", "vdd", 2.0))
w(mos("XMPl4", "p", "latch_qb", "latch_q", "latch_qb_mid", "vdd", 2.0))
w("")

w("* DRV COMPLEMENT SPLIT")
L.extend(inv("d1", "latch_q", "drv_early_b", 1.0, 2.0))
w(mos("XMNd2", "n", "latch_q", "vdd", "drv_late", "vss", 1.0, note="always on, one inverter delay"))
w(mos("XMPd2", "p", "latch_q", "vss", "drv_late", "vdd", 2.0))
L.extend(inv("d3", "drv_early_b", "drv", 3.0, 6.0, ngn=2, ngp=2, note="trim and reference driver inputs, about 0.1 pF"))
L.extend(inv("d4", "drv_late", "drvb", 3.0, 6.0, ngn=2, ngp=2))
w("")

w("* WIRE LOADS")
w("* Estimated routing to the front end, trim array, cmfb and comparator")
for n, c in [("p1", 30), ("p1b", 30), ("p2", 30), ("p2b", 30), ("drv", 40), ("drvb", 40), ("clk_cmp", 15)]:
    w(f"Cwire_{n} {n} vss {c}f")
w(".ends clockgen")
write(__file__, "\n".join(L) + "\n")

from dev import inv, mos, write

L = []
w = L.append
w(".subckt gain_array sump sumn outp outn vcm gain4 gain3 gain2 gain1 gain0 vdd vss")
w("")
w("* FIXED FEEDBACK CAPACITORS")
w("* Bottom plate on OUT, which the OTA drives")
w("XCfix_n sumn outn cap_cmim w=37.04u l=37.04u ; 2.064 pF, 0.86 of C_A")
w("XCfix_p sump outp cap_cmim w=37.04u l=37.04u")
w("")
w("* BIT COMPLEMENTS")
for k in range(4, -1, -1):
    L.extend(inv(f"i{k}", f"gain{k}", f"gain{k}_b", 0.3, 0.6, note="static input" if k == 4 else ""))
w("")

widths = {0: (0.5, 1), 1: (1.0, 1), 2: (2.0, 1), 3: (4.0, 2), 4: (8.0, 4)}
for side, sum_net, out_net in (("n", "sumn", "outn"), ("p", "sump", "outp")):
    w(f"* SWITCHED UNITS, {sum_net.upper()}")
    w("* Each unit is about 21.7 fF with its bottom plate on the switched side. A parked unit's plate")
    w("* sits on vcm, so the summing node sees the same capacitance at every code.") if side == "n" else None
    for k in range(4, -1, -1):
        plate = f"plate_{side}{k}"
        for i in range(2 ** k):
            note = "unit, 0.28 of C_A over 31" if (k == 4 and i == 0 and side == "n") else ""
            w(f"XCu_{side}{k}_{i} {sum_net} {plate} cap_cmim w=3.75u l=3.75u" + (f" ; {note}" if note else ""))
        wn, ng = widths[k]
        note = "0.5 um per unit, so every bit has the same RC" if (k == 4 and side == "n") else ""
        w(mos(f"XMNo{side}{k}", "n", out_net, f"gain{k}", plate, "vss", wn, ng=ng, note=note))
        w(mos(f"XMPo{side}{k}", "p", out_net, f"gain{k}_b", plate, "vdd", wn, ng=ng,
              note="both halves are weak near 0.5 V at slow" if (k == 4 and side == "n") else ""))
        w(mos(f"XMNv{side}{k}", "n", plate, f"gain{k}_b", "vcm", "vss", wn, ng=ng))
        w(mos(f"XMPv{side}{k}", "p", plate, f"gain{k}", "vcm", "vdd", wn, ng=ng))
        w("")

w("* WIRE LOADS")
w("* Estimated routing of OUT and SUM across the array")
w("Cwire_outn outn vss 30f")
w("Cwire_outp outp vss 30f")
w("Cwire_sumn sumn vss 15f")
w("Cwire_sump sump vss 15f")
w(".ends gain_array")
write(__file__, "\n".join(l for l in L if l is not None) + "\n")

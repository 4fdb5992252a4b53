from dev import inverter, mos, write

lines = []
add = lines.append
add(".subckt gain_array sump sumn outp outn vcm gain4 gain3 gain2 gain1 gain0 vdd vss")
add("")
add("* FIXED FEEDBACK CAPACITORS")
add("* Bottom plate on OUT, which the OTA drives")
add("XCfix_n sumn outn cap_cmim w=37.04u l=37.04u ; 2.064 pF, 0.86 of C_A")
add("XCfix_p sump outp cap_cmim w=37.04u l=37.04u")
add("")
add("* BIT COMPLEMENTS")
for k in range(4, -1, -1):
    lines.extend(inverter(f"i{k}", f"gain{k}", f"gain{k}_b", 0.3, 0.6, note="static input" if k == 4 else ""))
add("")

switch_sizes = {0: (0.5, 1), 1: (1.0, 1), 2: (2.0, 1), 3: (4.0, 2), 4: (8.0, 4)}     # width (um), fingers
for side, sum_net, out_net in (("n", "sumn", "outn"), ("p", "sump", "outp")):
    add(f"* SWITCHED UNITS, {sum_net.upper()}")
    if side == "n":
        add("* Each unit is about 21.7 fF with its bottom plate on the switched side. A parked unit's plate")
        add("* sits on vcm, so the summing node sees the same capacitance at every code.")
    for k in range(4, -1, -1):
        plate = f"plate_{side}{k}"
        for i in range(2 ** k):
            note = "unit, 0.28 of C_A over 31" if (k == 4 and i == 0 and side == "n") else ""
            add(f"XCu_{side}{k}_{i} {sum_net} {plate} cap_cmim w=3.75u l=3.75u" + (f" ; {note}" if note else ""))
        width, fingers = switch_sizes[k]
        note = "0.5 um per unit, so every bit has the same RC" if (k == 4 and side == "n") else ""
        add(mos(f"XMNo{side}{k}", "n", out_net, f"gain{k}", plate, "vss", width, fingers=fingers, note=note))
        add(mos(f"XMPo{side}{k}", "p", out_net, f"gain{k}_b", plate, "vdd", width, fingers=fingers,
                note="both halves are weak near 0.5 V at slow" if (k == 4 and side == "n") else ""))
        add(mos(f"XMNv{side}{k}", "n", plate, f"gain{k}_b", "vcm", "vss", width, fingers=fingers))
        add(mos(f"XMPv{side}{k}", "p", plate, f"gain{k}", "vcm", "vdd", width, fingers=fingers))
        add("")

add("* WIRE LOADS")
add("* Estimated routing of OUT and SUM across the array")
add("Cwire_outn outn vss 30f")
add("Cwire_outp outp vss 30f")
add("Cwire_sumn sumn vss 15f")
add("Cwire_sump sump vss 15f")
add(".ends gain_array")
write(__file__, "\n".join(lines) + "\n")

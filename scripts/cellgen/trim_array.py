from dev import inverter, mos, write

lines = []
add = lines.append
add(".subckt trim_array sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss")
add("")
add("* TRIM UNITS ON SUMP")
add("* Every unit is its own 1.25 um square (2.544 fF) with its bottom plate on the driven side.")
for k in range(6, -1, -1):
    for i in range(2 ** k):
        add(f"XCt{k}_{i} sump trim_drive{k} cap_cmim w=1.25u l=1.25u")
add("")
add("* BALANCE UNITS")
add("* Anti-phase units on both sides cancel the common charge of the trim array at code 64.")
for side in ("p", "n"):
    for i in range(64):
        add(f"XCb{side}_{i} sum{side} balance_drive_{side} cap_cmim w=1.25u l=1.25u")
add("")
add("* CENTRE UNITS ON SUMN")
for i in range(64):
    add(f"XCc_{i} sumn centre_drive cap_cmim w=1.25u l=1.25u")
add("")
add("* DUMMY UNITS ON SUMN")
add("* They match the static capacitance of the 127 trim units.")
for i in range(63):
    add(f"XCd_{i} sumn vss cap_cmim w=1.25u l=1.25u")
add("")

add("* BIT DRIVERS")
add("* A NOR of the inverted bit and drvb gives trim AND drv in one stage from drvb, like the centre driver.")
driver_widths = {6: (0.4, 1.5), 5: (0.2, 0.8), 4: (0.15, 0.4), 3: (0.15, 0.3), 2: (0.15, 0.3), 1: (0.15, 0.3),
                 0: (0.15, 0.3)}     # NMOS, PMOS (um)
notes = {6: "163 fF in about 2 ns", 5: "half the load of bit 6", 4: "a quarter of bit 6", 3: "minimum size is fast enough"}
for k in range(6, -1, -1):
    n_width, p_width = driver_widths[k]
    lines.extend(inverter(f"i{k}", f"trim{k}", f"trim{k}_b", 0.15, 0.3, note="static input" if k == 6 else ""))
    drive = f"trim_drive{k}"
    series = f"trim_mid{k}"
    add(mos(f"XMNa{k}", "n", drive, f"trim{k}_b", "vss", "vss", n_width, note=notes.get(k, "")))
    add(mos(f"XMNb{k}", "n", drive, "drvb", "vss", "vss", n_width))
    add(mos(f"XMPa{k}", "p", series, f"trim{k}_b", "vdd", "vdd", p_width, note="series pair" if k == 6 else ""))
    add(mos(f"XMPb{k}", "p", drive, "drvb", series, "vdd", p_width))
add("")
add("* CENTRE AND BALANCE DRIVERS")
add("* Sized like bit 6, so the 64-unit groups move together.")
add(mos("XMNc", "n", "centre_drive", "drvb", "vss", "vss", 0.4))
add(mos("XMPc", "p", "centre_drive", "drvb", "vdd", "vdd", 0.75, note="equals the bit 6 series pair"))
lines.extend(inverter("bp", "drv", "balance_drive_p", 0.4, 0.75))
lines.extend(inverter("bn", "drv", "balance_drive_n", 0.4, 0.75))
add("")
add("* WIRE LOADS")
add("* Estimated routing of the drive lines and of SUM across the array")
for k in range(6, -1, -1):
    add(f"Cwire_drive{k} trim_drive{k} vss {2 + 0.1 * 2**k:.1f}f")
add("Cwire_centre centre_drive vss 8.4f")
add("Cwire_balance_p balance_drive_p vss 8.4f")
add("Cwire_balance_n balance_drive_n vss 8.4f")
add("Cwire_sump sump vss 20f")
add("Cwire_sumn sumn vss 20f")
add(".ends trim_array")
write(__file__, "\n".join(lines) + "\n")

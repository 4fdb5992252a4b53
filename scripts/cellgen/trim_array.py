from dev import inv, mos, write

L = []
w = L.append
w(".subckt trim_array sump sumn trim6 trim5 trim4 trim3 trim2 trim1 trim0 drv drvb vdd vss")
w("")
w("* TRIM UNITS ON SUMP")
w("* Every unit is its own 1.25 um square (2.544 fF) with its bottom plate on the driven side.")
for k in range(6, -1, -1):
    for i in range(2 ** k):
        w(f"XCt{k}_{i} sump trim_drive{k} cap_cmim w=1.25u l=1.25u")
w("")
w("* BALANCE UNITS")
w("* Anti-phase units on both sides cancel the common charge of the trim array at code 64.")
for side in ("p", "n"):
    for i in range(64):
        w(f"XCb{side}_{i} sum{side} balance_drive_{side} cap_cmim w=1.25u l=1.25u")
w("")
w("* CENTRE UNITS ON SUMN")
for i in range(64):
    w(f"XCc_{i} sumn centre_drive cap_cmim w=1.25u l=1.25u")
w("")
w("* DUMMY UNITS ON SUMN")
w("* They match the static capacitance of the 127 trim units.")
for i in range(63):
    w(f"XCd_{i} sumn vss cap_cmim w=1.25u l=1.25u")
w("")

w("* BIT DRIVERS")
w("* A NOR of the inverted bit and drvb gives trim AND drv in one stage from drvb, like the centre driver.")
sizes = {6: (0.4, 1.5), 5: (0.2, 0.8), 4: (0.15, 0.4), 3: (0.15, 0.3), 2: (0.15, 0.3), 1: (0.15, 0.3), 0: (0.15, 0.3)}
for k in range(6, -1, -1):
    wn, wp = sizes[k]
    L.extend(inv(f"i{k}", f"trim{k}", f"trim{k}_b", 0.15, 0.3, note="static input" if k == 6 else ""))
    drive = f"trim_drive{k}"
    mid = f"trim_mid{k}"
    notes = {6: "163 fF in about 2 ns", 5: "half the load of bit 6", 4: "a quarter of bit 6", 3: "minimum size is fast enough"}
    w(mos(f"XMNa{k}", "n", drive, f"trim{k}_b", "vss", "vss", wn, note=notes.get(k, "")))
    w(mos(f"XMNb{k}", "n", drive, "drvb", "vss", "vss", wn))
    w(mos(f"XMPa{k}", "p", mid, f"trim{k}_b", "vdd", "vdd", wp, note="series pair" if k == 6 else ""))
    w(mos(f"XMPb{k}", "p", drive, "drvb", mid, "vdd", wp))
w("")
w("* CENTRE AND BALANCE DRIVERS")
w("* Sized like bit 6, so the 64-unit groups move together.")
w(mos("XMNc", "n", "centre_drive", "drvb", "vss", "vss", 0.4))
w(mos("XMPc", "p", "centre_drive", "drvb", "vdd", "vdd", 0.75, note="equals the bit 6 series pair"))
L.extend(inv("bp", "drv", "balance_drive_p", 0.4, 0.75))
L.extend(inv("bn", "drv", "balance_drive_n", 0.4, 0.75))
w("")
w("* WIRE LOADS")
w("* Estimated routing of the drive lines and of SUM across the array")
for k in range(6, -1, -1):
    w(f"Cwire_drive{k} trim_drive{k} vss {2 + 0.1 * 2**k:.1f}f")
w("Cwire_centre centre_drive vss 8.4f")
w("Cwire_balance_p balance_drive_p vss 8.4f")
w("Cwire_balance_n balance_drive_n vss 8.4f")
w("Cwire_sump sump vss 20f")
w("Cwire_sumn sumn vss 20f")
w(".ends trim_array")
write(__file__, "\n".join(L) + "\n")

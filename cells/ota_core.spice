.subckt ota_core inp inn outp outn sensep sensen cmctl vbp vbpc vbnc vbn vcm vbcm p1 p1b p2 p2b vdd vss
xota inp inn outp outn cmctl vbp vbpc vbnc vbn vdd vss ota
xcmfb sensep sensen cmctl vcm vbcm p1 p1b p2 p2b vdd vss cmfb
.ends ota_core

* Folded-cascode OTA of the filter

* The core with the wells and wires that a schematic estimates
.subckt ota vdd vss inp inn outp outn vcm sensep sensen sl sr tap_l tap_r tail ibias
Xcore vdd vss inp inn outp outn vcm sensep sensen sl sr tap_l tap_r tail ibias
+ foldp foldn cmfb vbp vcp vcn sinkp sinkn ota_core
* The kit's isolbox diode stalled every DC sweep of temperature, so each well is its junction
* capacitance here. The kit's model gives the well about 1 pA of leakage at 105 C.
Xwell_l sl vdd cparasitic c=420f $ junction of a 44 by 14 um isolated well below 1 V
Xwell_r sr vdd cparasitic c=420f
* estimated wire loads
Xwire_foldp foldp vss cparasitic c=5f
Xwire_foldn foldn vss cparasitic c=5f
Xwire_sl sl vss cparasitic c=3f
Xwire_sr sr vss cparasitic c=3f
Xwire_tap_l tap_l vss cparasitic c=2f
Xwire_tap_r tap_r vss cparasitic c=2f
Xwire_cmfb cmfb vss cparasitic c=5f
Xwire_vbp vbp vss cparasitic c=3f
Xwire_vcp vcp vss cparasitic c=3f
Xwire_vcn vcn vss cparasitic c=3f
Xwire_sinkp sinkp vss cparasitic c=2f
Xwire_sinkn sinkn vss cparasitic c=2f
.ends ota

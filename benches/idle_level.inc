* OPEN-SWITCH LEVEL
* An open switch held at 0 V leaves its node to picoampere leakage and to the simulator's
* gmin, so the operating point of a frozen pixel rails or fails. The open switches' gates
* sit instead at the level where a replica switch with its source at 4/9 vdd conducts
* iidle. That leaves each of them a channel of about UT/iidle (5 GOhm), so every bucket
* node, vsum and the OTA's held + input keep the DC level that a reset gives them, while
* at 500 kHz the path loads almost nothing.
.param iidle=5p
Vidle_source idle_source 0 {4*vdd/9}
Iidle vdd idle_replica {iidle}
XMidle idle_replica idle_replica idle_source 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cidle idle_replica 0 1n
Eidle idle 0 idle_replica 0 1
* Starting guess: the replica carries only picoamperes, so Newton finds its level slowly
.nodeset v(idle_replica)={4*vdd/9+0.15}

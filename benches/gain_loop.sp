gain_loop: gain stage loop gain, closed-loop response and OTA noise

.param vdd=1.2 vdd_logic=1.2 iref=50n
.param vin_dc=0.6 ibias=100n iref_vref=300n

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_closed vdd_closed 0 {vdd}
Vdd_follower vdd_follower 0 {vdd}
Vrst rst 0 0
Von on 0 {vdd}

* BIAS LINES
* The vbn_ota diode is two fingers of the tail finger, so the tail mirrors 6.5 times.
Ibn vdd vbn_ota {ibias}
XMbn vbn_ota vbn_ota 0 0 sg13_lv_nmos w=1u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=0.88u
Iref_vref vdd vref {iref_vref}
XMref vref vref 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCref vref 0 cap_cmim w=81.6u l=81.6u

* LOOP BROKEN AT THE OTA INPUT
* The OTA input capacitance sits on vinn, so vsum misses it and the margin reads slightly low.
Vsrc_loop src_loop 0 {vin_dc}
XRsrc_loop src_loop vin_loop 0 rhigh w=0.5u l=340u
Lbreak vsum_loop vinn_loop 1G
Cinject inject vinn_loop 1
Vinject inject 0 dc 0 ac 1
Xloop vin_loop vout_loop vsum_loop vinn_loop vref rst vbn_ota vdd 0 gain_stage
XMtrack_loop vout_loop on cs_loop 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCs_loop cs_loop 0 cap_cmim w=8.16u l=8.16u
XWloop vout_loop 0 cparasitic c=5f

* CLOSED LOOP
Vsrc_closed src_closed 0 dc {vin_dc} ac 1
XRsrc_closed src_closed vin_closed 0 rhigh w=0.5u l=340u
Xclosed vin_closed vout_closed vsum_closed vsum_closed vref rst vbn_ota vdd_closed 0 gain_stage
XMtrack_closed vout_closed on cs_closed 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCs_closed cs_closed 0 cap_cmim w=8.16u l=8.16u
XWclosed vout_closed 0 cparasitic c=5f

* OTA AS FOLLOWER FOR NOISE
Vnoise_in noise_in 0 dc 0.45 ac 1
Xfollower noise_in follower follower vbn_ota vdd_follower 0 ota
XMtrack_follower follower on cs_follower 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCs_follower cs_follower 0 cap_cmim w=8.16u l=8.16u

.control
set num_threads=1
save vref vbn_ota vin_loop vsum_loop vinn_loop vout_loop vin_closed vout_closed vsum_closed src_closed follower Vdd_closed#branch Vdd_follower#branch xclosed.xota.tail xclosed.xota.mir
op
print vref vbn_ota vout_closed vsum_closed vin_closed xclosed.xota.tail xclosed.xota.mir
let supply_na = -1e9*i(Vdd_closed)
let tail_na = -1e9*i(Vdd_follower)
echo supply_na = $&supply_na
echo tail_na = $&tail_na
echo vamp_dc = $&vout_closed
echo vref_dc = $&vref

ac dec 40 1 1G
let loop = -v(vsum_loop)/v(vinn_loop)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_deg at=unity_hz
let pm = 180 + phase_at_unity
echo pm_deg = $&pm

let gain = mag(v(vout_closed)/v(vin_closed))
meas ac gain_500k find gain at=500k
meas ac gain_mid find gain at=100k
let gain_corner = gain_mid/sqrt(2)
meas ac bw_hz when gain=gain_corner fall=last
meas ac hp_hz when gain=gain_corner rise=1
let gain_source = mag(v(vout_closed)/v(src_closed))
meas ac gain_source_500k find gain_source at=500k
let phase = 180/pi*cph(v(vout_closed)/v(vin_closed))
meas ac phase_500k find phase at=500k

save all
noise v(follower) Vnoise_in lin 1 500k 500k
let ota_nv = 1e9*inoise_spectrum
echo ota_noise_nv_rthz = $&ota_nv
.endc
.end

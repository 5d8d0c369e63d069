Anode recovery of the SKY130 predistorter network under a two-tone envelope

* KIT
* run.py writes kit.spice beside this deck with the .lib line for the tt
* corner, taken from $PDK_ROOT.
.include kit.spice

* PARAMETERS
.param spacing = 1e6            ; tone spacing, Hz
.param tones = 2                ; 1 gives a single tone at the carrier
.param drive_dbm = 10           ; peak envelope available power
.param rb_segment_l = 3.13      ; um, two segments give Rb = 4.0 kOhm at tt
.param vref = 1.5
.param carrier = 2.4e9
.param settle = 1e-6            ; start of the saved data
.param window = 1e-6            ; length of the saved data

.param peak_emf = {2*sqrt(2*50*pwr(10, (drive_dbm - 30)/10))}
.param tone_emf = {peak_emf/tones}
.param second_emf = {(tones - 1)*tone_emf}
.param low_tone = {carrier - (tones - 1)*spacing/2}
.param high_tone = {carrier + (tones - 1)*spacing/2}

.csparam tstart = {settle}
.csparam tstop = {settle + window}

* SOURCE
* The phases place an envelope null at t = 0, so the network starts from
* its operating point. A single tone starts as a cosine at full amplitude.
Vlow source_mid 0 SIN(0 {tone_emf} {low_tone} 0 0 90)
Vhigh source_emf source_mid SIN(0 {second_emf} {high_tone} 0 0 -90)
Rsource source_emf rfin 50

* NETWORK
XCb1_1 rfin a sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb1_2 rfin a sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb1_3 rfin a sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb1_4 rfin a sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb2_1 a rfout sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb2_2 a rfout sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb2_3 a rfout sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26
XCb2_4 a rfout sky130_fd_pr__cap_mim_m3_1 W=30.26 L=30.26

* The project's runner places the diode with rs_int = 0, as the kit's own ESD
* wrapper does, and run.py compares one run against the card as it stands.
XD1 a 0 sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40

XRb1 bias rb_mid 0 sky130_fd_pr__res_high_po_0p69 l={rb_segment_l}
XRb2 rb_mid a 0 sky130_fd_pr__res_high_po_0p69 l={rb_segment_l}
Vbias bias 0 {vref}
Rload rfout 0 50

.control
set noaskquit

* OPERATING POINT
op
let rb_ohm = (v(bias) - v(a))/(-i(vbias))
let anode_op_v = v(a)
let diode_op_ma = -i(vbias)*1e3
echo "rb_ohm = $&rb_ohm"
echo "anode_op_v = $&anode_op_v"
echo "diode_op_ma = $&diode_op_ma"

* TRANSIENT
tran 5p $&tstop $&tstart 5p
linearize v(a) v(rfout)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata envelope.dat v(a) v(rfout)
let samples = length(time)
echo "samples = $&samples"
quit
.endc

.end

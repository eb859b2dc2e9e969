* Charge-sensitive preamplifier csa (regulated_servo)
*
* Hand-written netlist of the chosen design in three parts, as the layout
* is drawn: the core csa_core, the folded cascode with a regulated cascode
* (booster M6, loaded by M7), Cf and CC; the bias network csa_bias with the
* RC filters of VL and VH; and the servo DC feedback csa_servo with its
* integrators and start-up timer. The top subcircuit csa joins them. Every
* size is a parameter of sizes.spice in this folder, which `make
* sizing-doc` writes.
*
* Ports of csa, in order:
*   AIN    detector input, gate of M1 and one plate of CF
*   AOUT   output
*   VDD    1.2 V supply of the bias, cascodes, load and DC feedback
*   VREF   1.2 V quiet reference: source and n-well of M1, and the servo's
*          rest reference at under 1 uA, on its own filtered feed and
*          never joined to VDD; the detector's AC return
*   VSS    0 V
*   IBIAS  6.4 uA into the pin
*
* The nets that benches and faults probe (N2, G3, FB_G, FB_H, FB_VGF and
* FB_VREST) are nets of the top subcircuit, so they keep their names in
* the extracted netlist.
*
* A comment line names the role of the devices below it, and the sizing
* study reads it: a role that begins with "feedback:" marks a device of the
* DC feedback. Every transistor is held to the saturation margin except
* those that serve as resistors or capacitors, whose role names a filter
* or says "as a resistor", and the halves of the servo's push-pull output,
* whose role says "held at" the leakage into AIN that turns them on.
*
* Each capacitor is written as the equal cap_cmim units that cap_array
* draws, X<NAME>1 to X<NAME>n, n being <name>_units of the sizes file,
* because the kit allows at most 5625 um2 of MIM in one device (MIM.g).
*
* ngspice looks for sizes.spice in its working folder before this folder,
* so run it from a folder that holds no other sizes.spice.
.include sizes.spice

* Core
.subckt csa_core AIN AOUT VDD VREF VSS VLF VHF VCP N2 G3
* input FET, source and n-well on VREF
XM1 N2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}
* bias source, folded node N2 to VSS
XM2 N2 VLF VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
* folded cascode, N2 to AOUT, its gate driven by the booster
XM3 AOUT G3 N2 VSS sg13_lv_nmos w={m3_w} l={m3_l} ng={m3_ng}
* load cascode
XM4 AOUT VCP n1 VDD sg13_lv_pmos w={m4_w} l={m4_l} ng={m4_ng}
* load source
XM5 n1 VHF VDD VDD sg13_lv_pmos w={m5_w} l={m5_l} ng={m5_ng}
* booster, senses N2 and drives the gate of M3
XM6 G3 N2 VSS VSS sg13_lv_nmos w={m6_w} l={m6_l} ng={m6_ng}
* booster load, mirrored from VH
XM7 G3 VHF VDD VDD sg13_lv_pmos w={m7_w} l={m7_l} ng={m7_ng}
* feedback capacitor Cf, AIN to AOUT
XCF1 AIN AOUT cap_cmim w={cf_w} l={cf_l}
XCF2 AIN AOUT cap_cmim w={cf_w} l={cf_l}
XCF3 AIN AOUT cap_cmim w={cf_w} l={cf_l}
XCF4 AIN AOUT cap_cmim w={cf_w} l={cf_l}
* compensation capacitor at AOUT
XCC1 AOUT VSS cap_cmim w={cc_w} l={cc_l}
.ends csa_core

* Bias network from IBIAS
.subckt csa_bias IBIAS VDD VSS VL VLF VH VHF VCP
* reference diode, VL
XMR1 VL VL VSS VSS sg13_lv_nmos w={mr1_w} l={mr1_l} ng={mr1_ng}
* VH leg source
XMH1 vh1 VL VSS VSS sg13_lv_nmos w={mh1_w} l={mh1_l} ng={mh1_ng}
* VCP leg source
XMC1 VCP VL VSS VSS sg13_lv_nmos w={mc1_w} l={mc1_l} ng={mc1_ng}
* reference cascode diode, VLC on IBIAS
XMR2 IBIAS IBIAS VL VSS sg13_lv_nmos w={mr2_w} l={mr2_l} ng={mr2_ng}
* VH leg cascode
XMH2 VH IBIAS vh1 VSS sg13_lv_nmos w={mh2_w} l={mh2_l} ng={mh2_ng}
* VH diode
XMH3 VH VH VDD VDD sg13_lv_pmos w={mh3_w} l={mh3_l} ng={mh3_ng}
* VCP diode
XMC2 VCP VCP VDD VDD sg13_lv_pmos w={mc2_w} l={mc2_l} ng={mc2_ng}

* VL filter resistor: three rhigh in series from VL to VLF
XRFL1 VL rfl1 VSS rhigh w={rfl1_w} l={rfl1_l}
XRFL2 rfl1 rfl2 VSS rhigh w={rfl2_w} l={rfl2_l}
XRFL3 rfl2 VLF VSS rhigh w={rfl3_w} l={rfl3_l}
* VL filter capacitor: an accumulated pMOS on VSS, gate on VLF
XFLC VSS VLF VSS VSS sg13_lv_pmos w={flc_w} l={flc_l} ng={flc_ng}
* VH filter resistor: three rhigh in series from VH to VHF, bodies on VDD
XRFH1 VH rfh1 VDD rhigh w={rfh1_w} l={rfh1_l}
XRFH2 rfh1 rfh2 VDD rhigh w={rfh2_w} l={rfh2_l}
XRFH3 rfh2 VHF VDD rhigh w={rfh3_w} l={rfh3_l}
* VH filter capacitor: a pMOS on VDD, gate on VHF
XFHC VDD VHF VDD VDD sg13_lv_pmos w={fhc_w} l={fhc_l} ng={fhc_ng}
.ends csa_bias

* Servo DC feedback
.subckt csa_servo AIN AOUT VDD VREF VSS VL VLF FB_G FB_H FB_VGF FB_VREST
* feedback: bias from VL into the pMOS bias diode
XFB0 fb_vpb VLF VSS VSS sg13_lv_nmos w={fb0_w} l={fb0_l} ng={fb0_ng}
* feedback: pMOS bias diode, FB_VPB
XFBP fb_vpb fb_vpb VDD VDD sg13_lv_pmos w={fbp_w} l={fbp_l} ng={fbp_ng}
* feedback: bias from FB_VPB into the nMOS bias diode
XFBN1 fb_vnb fb_vpb VDD VDD sg13_lv_pmos w={fbn1_w} l={fbn1_l} ng={fbn1_ng}
* feedback: nMOS bias diode, FB_VNB
XFBN fb_vnb fb_vnb VSS VSS sg13_lv_nmos w={fbn_w} l={fbn_l} ng={fbn_ng}
* feedback: rest sink, a thirteenth of MR1, draws about 0.5 uA from VL's mirror
XRK fb_rp VL VSS VSS sg13_lv_nmos w={rk_w} l={rk_l} ng={rk_ng}
* feedback: rest mirror diode on VREF
XRP fb_rp fb_rp VREF VREF sg13_lv_pmos w={rp_w} l={rp_l} ng={rp_ng}
* feedback: rest source on VREF, half of the diode, into the rest reference VREST (FB_VREST)
XRS FB_VREST fb_rp VREF VREF sg13_lv_pmos w={rs_w} l={rs_l} ng={rs_ng}
* feedback: rest resistor, six rppd in series from VREST to FB_RD
XRR1 FB_VREST fb_rr1 VSS rppd w={rr1_w} l={rr1_l}
XRR2 fb_rr1 fb_rr2 VSS rppd w={rr2_w} l={rr2_l}
XRR3 fb_rr2 fb_rr3 VSS rppd w={rr3_w} l={rr3_l}
XRR4 fb_rr3 fb_rr4 VSS rppd w={rr4_w} l={rr4_l}
XRR5 fb_rr4 fb_rr5 VSS rppd w={rr5_w} l={rr5_l}
XRR6 fb_rr5 fb_rd VSS rppd w={rr6_w} l={rr6_l}
* feedback: rest diode near M6's current density, so FB_RD sits near N2
XRD fb_rd fb_rd VSS VSS sg13_lv_nmos w={rd_w} l={rd_l} ng={rd_ng}
* feedback: replica current source FS into the replica diode
XFS FB_VGF fb_vpb VDD VDD sg13_lv_pmos w={fs_w} l={fs_l} ng={fs_ng}
* feedback: replica of Mf on VREST, twelve fingers as narrow as Mf's, sets FB_VGF
XFR FB_VGF FB_VGF FB_VREST VSS sg13_lv_nmos w={fr_w} l={fr_l} ng={fr_ng}
* feedback: signal feedback Mf, as a resistor: eight narrow nMOS in series from AIN to AOUT
XF1 AIN FB_VGF f1 VSS sg13_lv_nmos w={f1_w} l={f1_l} ng={f1_ng}
XF2 f1 FB_VGF f2 VSS sg13_lv_nmos w={f2_w} l={f2_l} ng={f2_ng}
XF3 f2 FB_VGF f3 VSS sg13_lv_nmos w={f3_w} l={f3_l} ng={f3_ng}
XF4 f3 FB_VGF f4 VSS sg13_lv_nmos w={f4_w} l={f4_l} ng={f4_ng}
XF5 f4 FB_VGF f5 VSS sg13_lv_nmos w={f5_w} l={f5_l} ng={f5_ng}
XF6 f5 FB_VGF f6 VSS sg13_lv_nmos w={f6_w} l={f6_l} ng={f6_ng}
XF7 f6 FB_VGF f7 VSS sg13_lv_nmos w={f7_w} l={f7_l} ng={f7_ng}
XF8 f7 FB_VGF AOUT VSS sg13_lv_nmos w={f8_w} l={f8_l} ng={f8_ng}
* feedback: current of the error follower
XXS2 fb_xp fb_vnb VSS VSS sg13_lv_nmos w={xs2_w} l={xs2_l} ng={xs2_ng}
* feedback: error follower of VREST, source FB_XP of the error branches
XXF2 fb_xd FB_VREST fb_xp VSS sg13_lv_nmos w={xf2_w} l={xf2_l} ng={xf2_ng}
* feedback: AOUT branch into the integrator G
XA1 FB_G AOUT fb_xp VSS sg13_lv_nmos w={a1_w} l={a1_l} ng={a1_ng}
* feedback: AOUT branch for the integrator H
XA2 fb_da AOUT fb_xp VSS sg13_lv_nmos w={a2_w} l={a2_l} ng={a2_ng}
* feedback: reference branch for the integrator G
XB1 fb_db FB_VREST fb_xp VSS sg13_lv_nmos w={b1_w} l={b1_l} ng={b1_ng}
* feedback: reference branch into the integrator H
XB2 FB_H FB_VREST fb_xp VSS sg13_lv_nmos w={b2_w} l={b2_l} ng={b2_ng}
* feedback: diode of the AOUT branch
XDA fb_da fb_da VDD VDD sg13_lv_pmos w={da_w} l={da_l} ng={da_ng}
* feedback: diode of the reference branch
XDB fb_db fb_db VDD VDD sg13_lv_pmos w={db_w} l={db_l} ng={db_ng}
* feedback: 9/8 of the reference branch into G, the source's half, held at -1 nA
XUG FB_G fb_db VDD VDD sg13_lv_pmos w={ug_w} l={ug_l} ng={ug_ng}
* feedback: 8/7 of the AOUT branch into H, the sink's half, held at +1 nA
XUH FB_H fb_da VDD VDD sg13_lv_pmos w={uh_w} l={uh_l} ng={uh_ng}
* The integrators' top plates go to VDD and their Metal5 plates to FB_G and
* FB_H. The kit's cap_cmim has 55 mOhm in series with its top plate, and its
* units on a node that carries picoamps leave ngspice without an operating
* point at some corners.
* feedback: integrator G, to VDD
XCG1 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG2 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG3 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG4 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG5 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG6 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG7 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG8 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG9 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG10 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG11 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG12 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG13 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG14 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG15 VDD FB_G cap_cmim w={cg_w} l={cg_l}
XCG16 VDD FB_G cap_cmim w={cg_w} l={cg_l}
* feedback: integrator H, to VDD
XCH1 VDD FB_H cap_cmim w={ch_w} l={ch_l}
XCH2 VDD FB_H cap_cmim w={ch_w} l={ch_l}
XCH3 VDD FB_H cap_cmim w={ch_w} l={ch_l}
XCH4 VDD FB_H cap_cmim w={ch_w} l={ch_l}
XCH5 VDD FB_H cap_cmim w={ch_w} l={ch_l}
XCH6 VDD FB_H cap_cmim w={ch_w} l={ch_l}
* feedback: start-up timer current into CSU, at rest as a resistor to VDD
XSUP fb_su fb_vpb VDD VDD sg13_lv_pmos w={sup_w} l={sup_l} ng={sup_ng}
* feedback: start-up timer capacitor
XCSU1 fb_su VSS cap_cmim w={csu_w} l={csu_l}
* feedback: start-up switch of the error follower, open while FB_SU is low, at rest as a resistor
XSUS VDD fb_su fb_xd VSS sg13_lv_nmos w={sus_w} l={sus_l} ng={sus_ng}
* feedback: source into AIN, gate on G
XP AIN FB_G VDD VDD sg13_lv_pmos w={p_w} l={p_l} ng={p_ng}
* feedback: current of the sink follower
XXS fb_x fb_vnb VSS VSS sg13_lv_nmos w={xs_w} l={xs_l} ng={xs_ng}
* feedback: sink follower of VREST, source FB_X of the sink
XXF VDD FB_VREST fb_x VSS sg13_lv_nmos w={xf_w} l={xf_l} ng={xf_ng}
* feedback: sink current from H into the sink diode, ten fingers
XMH fb_q FB_H VDD VDD sg13_lv_pmos w={mh_w} l={mh_l} ng={mh_ng}
* feedback: current of the diode follower
XXS4 fb_y fb_vnb VSS VSS sg13_lv_nmos w={xs4_w} l={xs4_l} ng={xs4_ng}
* feedback: diode follower of VREST, a tenth of the sink follower's fingers
XXF3 VDD FB_VREST fb_y VSS sg13_lv_nmos w={xf3_w} l={xf3_l} ng={xf3_ng}
* feedback: sink diode, FB_Q, the sink's half, held at +1 nA
XDK fb_q fb_q fb_y VSS sg13_lv_nmos w={dk_w} l={dk_l} ng={dk_ng}
* feedback: sink from AIN
XK AIN fb_q fb_x VSS sg13_lv_nmos w={k_w} l={k_l} ng={k_ng}
.ends csa_servo

* The preamplifier
.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xcore AIN AOUT VDD VREF VSS vlf vhf vcp n2 g3 csa_core
Xbias IBIAS VDD VSS vl vlf vh vhf vcp csa_bias
Xservo AIN AOUT VDD VREF VSS vl vlf fb_g fb_h fb_vgf fb_vrest csa_servo
.ends csa

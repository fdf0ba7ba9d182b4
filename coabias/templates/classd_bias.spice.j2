* {{ cell }}, schematic written by coabias from classd_bias.spice.j2
{%- set n = "sky130_fd_pr__nfet_01v8_lvt" %}
{%- set p = "sky130_fd_pr__pfet_01v8_lvt" %}
{%- from "classd_parts.j2" import chain, fingers, reference %}
{%- macro inverter(name, input, output, wn, wp, mn=1, mp=1) %}
X{{ name }}N {{ output }} {{ input }} VSS VSS {{ n }} w={{ wn }} l={{ s.logic_l }} m={{ mn }}
X{{ name }}P {{ output }} {{ input }} VDD VDD {{ p }} w={{ wp }} l={{ s.logic_l }} m={{ mp }}
{%- endmacro %}
.subckt {{ cell }} VDD VSS RFIN OUT VQ

{{- reference(s) }}

* ---------------------------------------------------------------------------
* VQBUF: error amplifier, sink MQ, source units, CQ behind its damping
* ---------------------------------------------------------------------------

* input pair; VQ's side QA folds into the diode QNA, vq0f's side QB into
* the output q_g, each below a fixed source of pg units
{{- fingers("QA", "q_n", "VQ", "q_ot", "VSS", n, s.qin_w, s.qin_l, 1) }}
{{- fingers("QB", "q_g", "vq0f", "q_ot", "VSS", n, s.qin_w, s.qin_l, 1) }}
XQT q_ot ng VSS VSS {{ n }} w={{ s.qota_tail_w }} l={{ s.qota_tail_l }} m={{ 2 * s.qota_tail_units }}
{{- fingers("QSA", "q_n", "pg", "VDD", "VDD", p, s.qsrc_w, s.qsrc_l, (2 * s.qsrc_units) | int) }}
{{- fingers("QSB", "q_g", "pg", "VDD", "VDD", p, s.qsrc_w, s.qsrc_l, (2 * s.qsrc_units) | int) }}

* the folded current of side A copied onto q_g; QNA and QNB run at MQ's
* density, so q_n sits at q_g when VQ is at vq0f and every pair of the
* amplifier sees one drain voltage
{{- fingers("QNA", "q_n", "q_n", "VSS", "VSS", n, s.qn_w, s.qn_l, 1) }}
{{- fingers("QNB", "q_g", "q_n", "VSS", "VSS", n, s.qn_w, s.qn_l, 1) }}
{{- fingers("MQ", "VQ", "q_g", "VSS", "VSS", n, s.mq_w, s.mq_l, 1) }}
XPSRC VQ pg VDD VDD {{ p }} w={{ s.unit_w }} l={{ s.unit_l }} m={{ 2 * s.source_units }}
{%- for bar in range(s.rq_bars) %}
XRQ{{ bar }} VQ cq VSS sky130_fd_pr__res_high_po_5p73 l={{ s.rq_l }}
{%- endfor %}
XCQ VSS cq VSS VSS {{ n }} w={{ s.cq_w }} l={{ s.cq_l }} m={{ s.cq_units }}
{%- if s.cq_direct_units %}
XCQD VSS VQ VSS VSS {{ n }} w={{ s.cq_w }} l={{ s.cq_l }} m={{ s.cq_direct_units }}
{%- endif %}

* ---------------------------------------------------------------------------
* DET: M1 from its own replica through RG, RF through CC; its mirror fingers
* are half the width of the reference's. CC is a MIM capacitor, bottom
* plate c1 on RFIN: it has no junction that RFIN's swing below VSS could
* forward-bias, and its value does not move with det_g's bias
* ---------------------------------------------------------------------------
XPM1R det_b pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m={{ 2 * s.m1r_m }}
XMCR det_b det_c det_r VSS {{ n }} w={{ s.mc_w }} l={{ s.mc_l }} m={{ s.m1r_m }}
XM1R det_r det_b VSS VSS {{ n }} w={{ s.m1r_w }} l={{ s.m1_l }} m={{ s.m1r_m }}

* cascode gate of M1 and M1R, a diode at one unit
XPCB det_c pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m=2
XMCB det_c det_c VSS VSS {{ n }} w={{ s.mcb_w }} l={{ s.mcb_l }}
XCG VSS det_b VSS VSS {{ n }} w={{ s.small_cap_w }} l={{ s.small_cap_l }} m={{ s.cg_units }}
{{- chain("RG", "det_b", "det_g", s.rg_bars, "0p69", s.rg_l) }}
XCC det_g RFIN sky130_fd_pr__cap_mim_m3_1 w={{ s.cc_w }} l={{ s.cc_l }}
XM1 det_d det_g VSS VSS {{ n }} w={{ s.m1_w }} l={{ s.m1_l }} m={{ s.m1_m }}

* cascode on M1 as on M1R, so M1 sees M1R's drain voltage whatever the
* level of X
XMC X det_c det_d VSS {{ n }} w={{ s.mc_w }} l={{ s.mc_l }} m={{ s.m1_m }}

* ---------------------------------------------------------------------------
* CMP: ITH against M1 at X, hysteresis taken off ITH while injecting
* ---------------------------------------------------------------------------
XITH X pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m={{ s.ith_fingers }}
XIH ih_d pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m={{ s.ih_fingers }}
XIHS X E ih_d VDD {{ p }} w={{ s.switch_w }} l={{ s.logic_l }}
{%- if s.c1_units %}
XC1 VSS X VSS VSS {{ n }} w={{ s.small_cap_w }} l={{ s.small_cap_l }} m={{ s.c1_units }}
{%- endif %}
* E: NOR of X and su_d, so the injection stays off while su_d is high. su_d
* rises through XSDP some time after su, so E follows X for a while in every
* power-up, and falls only through RSD onto XCSD, some 10 us after su, as the
* reference overshoots for several microseconds after su lets go. XSDP is
* long, so that its leakage at fast hot corners does not hold su_d up.
{{ inverter("INVSU", "su", "su_n", s.inv_wn, s.inv_wp) }}
XSDP su_d su_n VDD VDD {{ p }} w=0.42 l={{ s.kick_l }}
{{- chain("RSD", "su_d", "VSS", s.su_delay_bars, "0p35", s.su_delay_l) }}
XCSD VSS su_d VSS VSS {{ n }} w={{ s.cap_w }} l={{ s.cap_l }} m={{ s.su_delay_units }}
XENA E X VSS VSS {{ n }} w={{ s.inv_wn }} l={{ s.logic_l }}
XENB E su_d VSS VSS {{ n }} w={{ s.inv_wn }} l={{ s.logic_l }}
XENC E X en_m VDD {{ p }} w={{ 2 * s.inv_wp }} l={{ s.logic_l }}
XEND en_m su_d VDD VDD {{ p }} w={{ 2 * s.inv_wp }} l={{ s.logic_l }}
* EB: E buffered, because X crosses the threshold slowly under the
* carrier's ripple and E's own edge is slow
{{ inverter("INVE1", "E", "e_b", s.inv_wn, s.inv_wp) }}
{{ inverter("INVE2", "e_b", "EB", s.buf_e_wn, s.buf_e_wp) }}

* GS and G3 each sensed through an odd chain of inverters: g3_s is GS
* inverted and delayed, gs_s is G3 inverted and delayed, so G3 rises only
* after GS has risen and GS falls only after G3 has fallen, even when E
* chatters as X crosses the threshold. Narrow pfets, because half of each
* chain rests low and leaks through them at the fast hot corners
{%- for gate, sensed, tag in (("GS", "g3_s", "GS"), ("G3", "gs_s", "G3")) %}
{%- for stage in range(1, s.sense_stages + 1) %}
{{ inverter("INVS" ~ tag ~ stage, gate if stage == 1 else sensed ~ "_" ~ (stage - 1), sensed if stage == s.sense_stages else sensed ~ "_" ~ stage, s.inv_wn, s.delay_wp) }}
{%- endfor %}
{%- endfor %}

* M3 gate: NOR of EB and g3_s, so it falls at once and rises once MS is off
XNOR1 g3_n EB VSS VSS {{ n }} w={{ s.gate_wn }} l={{ s.logic_l }}
XNOR2 g3_n g3_s VSS VSS {{ n }} w={{ s.gate_wn }} l={{ s.logic_l }}
XNOR3 g3_n EB nor_m VDD {{ p }} w={{ 2 * s.gate_wp }} l={{ s.logic_l }}
XNOR4 nor_m g3_s VDD VDD {{ p }} w={{ 2 * s.gate_wp }} l={{ s.logic_l }}
{{ inverter("INVG3A", "g3_n", "g3_b", s.buf3_wn, s.buf3_wp) }}
{{ inverter("INVG3B", "g3_b", "G3", s.drv3_wn, s.drv3_wp, s.drv3_m, s.drv3_m) }}
* M3D's gate, the copy of g3_b with its own driver, so that M3D does not
* slow G3's fall at the start of an injection
{{ inverter("INVM3D", "g3_n", "g3_d", s.m3d_wn, s.m3d_wp) }}

* MS gate: NAND of EB and gs_s, so it rises at once and falls once M3 is off
XNAND1 gs_n EB nand_m VSS {{ n }} w={{ 2 * s.gate_wn }} l={{ s.logic_l }}
XNAND2 nand_m gs_s VSS VSS {{ n }} w={{ 2 * s.gate_wn }} l={{ s.logic_l }}
XNAND3 gs_n EB VDD VDD {{ p }} w={{ s.gate_wp }} l={{ s.logic_l }}
XNAND4 gs_n gs_s VDD VDD {{ p }} w={{ s.gate_wp }} l={{ s.logic_l }}
{{ inverter("INVGSA", "gs_n", "gs_b", s.bufs_wn, s.bufs_wp) }}
{{ inverter("INVGSB", "gs_b", "GS", s.drvs_wn, s.drvs_wp, s.drvs_m, s.drvs_m) }}

* ---------------------------------------------------------------------------
* DRV: M2 held at VBP drives OUT, MS switches M2's source to VDD; M3 ties
* OUT to the rail. MS has its source on VDD, so the charge of its gate
* reaches OUT only through M2's source
* ---------------------------------------------------------------------------
* the devices that set B carry their finger count in mult as well, which
* scales the kit's mismatch to the whole group
XMS m2s GS VDD VDD {{ p }} w={{ z.MS.finger_w }} l={{ z.MS.l }} m={{ z.MS.nf }} mult={{ z.MS.nf }}
XM2 OUT VBP m2s VDD {{ p }} w={{ z.M2.finger_w }} l={{ z.M2.l }} m={{ z.M2.nf }} mult={{ z.M2.nf }}
XM3 OUT G3 VQ OUT {{ n }} w={{ z.M3.finger_w }} l={{ z.M3.l }} m={{ z.M3.nf }}
* M3D: fingers of M3 with drain, source and body on OUT, gated by g3_d,
* which falls as G3 rises; it takes back from OUT the charge that G3's edge
* puts on it through M3's gate-to-body and gate-to-drain capacitance before
* M3 conducts
XM3D OUT g3_d OUT OUT {{ n }} w={{ z.M3.finger_w }} l={{ z.M3.l }} m={{ s.m3d_fingers }}
{%- for bar in range(z.RL.bars) %}
XRL{{ bar }} OUT VQ VSS sky130_fd_pr__res_high_po_1p41 l={{ rl_model_l }}
{%- endfor %}

* VBP: MBP's drain held at the replica top of OUT by its own amplifier; MSR
* is MS scaled by MBP to M2, always closed, so MBP's source sits at M2's
XMSR bp_s VSS VDD VDD {{ p }} w={{ z.MSR.finger_w }} l={{ z.MSR.l }} m={{ z.MSR.nf }} mult={{ z.MSR.nf }}
XMBP rep VBP bp_s VDD {{ p }} w={{ z.MBP.finger_w }} l={{ z.MBP.l }} m={{ z.MBP.nf }} mult={{ z.MBP.nf }}
XIBP rep ng VSS VSS {{ n }} w={{ s.nunit_w }} l={{ s.unit_l }} m={{ 2 * s.ibp_units }} mult={{ 2 * s.ibp_units }}
XPTOP top pg VDD VDD {{ p }} w={{ s.unit_w }} l={{ s.unit_l }} m={{ 2 * s.ibp_units }} mult={{ 2 * s.ibp_units }}
{{- chain("RLR", "top", "VQ", s.rlr_bars, "1p41", rl_model_l) }}

* the inputs are degenerated, so that a tail large enough to slew VBP
* after power-up keeps the loop's crossover low
XBA b_oad rep b_sa VSS {{ n }} w={{ s.bota_in_w }} l={{ s.bota_in_l }}
XBB VBP top b_sb VSS {{ n }} w={{ s.bota_in_w }} l={{ s.bota_in_l }}
{{- chain("RVA", "b_sa", "b_ot", s.bota_deg_bars, "0p69", s.bota_deg_l) }}
{{- chain("RVB", "b_sb", "b_ot", s.bota_deg_bars, "0p69", s.bota_deg_l) }}
XBPD b_oad b_oad VDD VDD {{ p }} w={{ s.bota_load_w }} l={{ s.bota_load_l }}
XBPO VBP b_oad VDD VDD {{ p }} w={{ s.bota_load_w }} l={{ s.bota_load_l }}
XBT b_ot ng VSS VSS {{ n }} w={{ s.bota_tail_w }} l={{ s.unit_l }} m={{ 2 * s.bota_tail_units }}

* VBP held to bp_s, MBP's source, which MSR keeps at M2's source while
* injecting, so M2's source-to-gate voltage ignores ripple and steps of VDD
* above the loop's bandwidth, the change of MS's drop with VDD included.
* XCBP is a low-Vt pfet in accumulation (gate on bp_s, its well on VBP)
* and XCBI the same in inversion (gate on VBP). A unit of either keeps only
* about 0.21 pF where the other is strongest: XCBI at the large VSG of the
* cold slow corners, XCBP at the small VSG of the fast hot ones
XCBP VBP bp_s VBP VBP {{ p }} w={{ s.cap_w }} l={{ s.cap_l }} m={{ s.vbp_cap_units }}
XCBI bp_s VBP bp_s bp_s {{ p }} w={{ s.cap_w }} l={{ s.cap_l }} m={{ s.vbp_cap_units }}
.ends {{ cell }}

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
* are half the width of the reference's
* ---------------------------------------------------------------------------
XPM1R det_b pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m={{ 2 * s.m1r_m }}
XMCR det_b det_c det_r VSS {{ n }} w={{ s.mc_w }} l={{ s.mc_l }} m={{ s.m1r_m }}
XM1R det_r det_b VSS VSS {{ n }} w={{ s.m1r_w }} l={{ s.m1_l }} m={{ s.m1r_m }}

* cascode gate of M1 and M1R, a diode at one unit
XPCB det_c pg VDD VDD {{ p }} w={{ s.det_unit_w }} l={{ s.unit_l }} m=2
XMCB det_c det_c VSS VSS {{ n }} w={{ s.mcb_w }} l={{ s.mcb_l }}
XCG VSS det_b VSS VSS {{ n }} w={{ s.small_cap_w }} l={{ s.small_cap_l }} m={{ s.cg_units }}
{{- chain("RG", "det_b", "det_g", s.rg_bars, "0p69", s.rg_l) }}
XCC RFIN det_g RFIN RFIN {{ p }} w={{ s.cc_w }} l={{ s.cc_l }} m={{ s.cc_m }}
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
* E: NOR of X and su, so the injection stays off while the reference is down
XENA E X VSS VSS {{ n }} w={{ s.inv_wn }} l={{ s.logic_l }}
XENB E su VSS VSS {{ n }} w={{ s.inv_wn }} l={{ s.logic_l }}
XENC E X en_m VDD {{ p }} w={{ 2 * s.inv_wp }} l={{ s.logic_l }}
XEND en_m su VDD VDD {{ p }} w={{ 2 * s.inv_wp }} l={{ s.logic_l }}
{{ inverter("INVD1", "E", "e_n", s.inv_wn, s.inv_wp) }}
{{ inverter("INVD2", "e_n", "ED", s.inv_wn, s.inv_wp) }}

* M3 gate: NOR of E and ED, so it falls at once and rises late
XNOR1 g3_n E VSS VSS {{ n }} w={{ s.gate_wn }} l={{ s.logic_l }}
XNOR2 g3_n ED VSS VSS {{ n }} w={{ s.gate_wn }} l={{ s.logic_l }}
XNOR3 g3_n E nor_m VDD {{ p }} w={{ 2 * s.gate_wp }} l={{ s.logic_l }}
XNOR4 nor_m ED VDD VDD {{ p }} w={{ 2 * s.gate_wp }} l={{ s.logic_l }}
{{ inverter("INVG3A", "g3_n", "g3_b", s.buf3_wn, s.buf3_wp) }}
{{ inverter("INVG3B", "g3_b", "G3", s.drv3_wn, s.drv3_wp, s.drv3_m, s.drv3_m) }}

* MS gate: NAND of E and ED, so it falls late and rises at once
XNAND1 gs_n E nand_m VSS {{ n }} w={{ 2 * s.gate_wn }} l={{ s.logic_l }}
XNAND2 nand_m ED VSS VSS {{ n }} w={{ 2 * s.gate_wn }} l={{ s.logic_l }}
XNAND3 gs_n E VDD VDD {{ p }} w={{ s.gate_wp }} l={{ s.logic_l }}
XNAND4 gs_n ED VDD VDD {{ p }} w={{ s.gate_wp }} l={{ s.logic_l }}
{{ inverter("INVGSA", "gs_n", "gs_b", s.bufs_wn, s.bufs_wp) }}
{{ inverter("INVGSB", "gs_b", "GS", s.drvs_wn, s.drvs_wp, s.drvs_m, s.drvs_m) }}

* ---------------------------------------------------------------------------
* DRV: M2 held at VBP, switched by MS; M3 ties OUT to the rail
* ---------------------------------------------------------------------------
XM2 m2d VBP VDD VDD {{ p }} w={{ z.M2.finger_w }} l={{ z.M2.l }} m={{ z.M2.nf }}
XMS OUT GS m2d VDD {{ p }} w={{ z.MS.finger_w }} l={{ z.MS.l }} m={{ z.MS.nf }}
XM3 OUT G3 VQ OUT {{ n }} w={{ z.M3.finger_w }} l={{ z.M3.l }} m={{ z.M3.nf }}
{%- for bar in range(z.RL.bars) %}
XRL{{ bar }} OUT VQ VSS sky130_fd_pr__res_high_po_1p41 l={{ rl_model_l }}
{%- endfor %}

* VBP: MBP's drain held at the replica top of OUT by its own amplifier
XMBP bp_d VBP VDD VDD {{ p }} w={{ z.MBP.finger_w }} l={{ z.MBP.l }} m={{ z.MBP.nf }}
XMSR rep VSS bp_d VDD {{ p }} w={{ z.MS.finger_w }} l={{ z.MS.l }} m={{ s.msr_m }}
XIBP rep ng VSS VSS {{ n }} w={{ s.nunit_w }} l={{ s.unit_l }} m={{ 2 * s.ibp_units }}
XPTOP top pg VDD VDD {{ p }} w={{ s.unit_w }} l={{ s.unit_l }} m={{ 2 * s.ibp_units }}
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

* VBP held to VDD, so M2's source-to-gate voltage ignores supply ripple
* above the loop's bandwidth; a standard-Vt pfet in accumulation, gate on
* VDD and its own well on VBP, keeps its capacitance at the small VSG of
* the fast hot corners
XCBP VBP VDD VBP VBP sky130_fd_pr__pfet_01v8 w={{ s.cap_w }} l={{ s.cap_l }} m={{ s.vbp_cap_units }}
.ends {{ cell }}

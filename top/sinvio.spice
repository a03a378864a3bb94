* Sinvio top level

* COILS
* Lb and Le are lumped coils outside the drawn core, Q of 10 at band centre
.param lb_henry=22.3n le_henry=25n coil_q=10 coil_fq=2.43g
* capacitance from each coil end to ground, none by default. The coils sit outside the macro, so the
* benches model it with ideal capacitors to node 0, which every bench ties VSS to.
.param lb_cap=0 le_cap=0

.subckt sinvio_gate_coils GP GN VBG
LBP GP LBP_R {lb_henry}
RBP LBP_R CM {6.283185307*coil_fq*lb_henry/coil_q}
LBN GN LBN_R {lb_henry}
RBN LBN_R CM {6.283185307*coil_fq*lb_henry/coil_q}
CBPG GP 0 {lb_cap}
CBPC CM 0 {lb_cap}
CBNG GN 0 {lb_cap}
CBNC CM 0 {lb_cap}
* common-mode damping, carries neither DC nor differential current
XRCM CM VBG sky130_fd_pr__res_generic_po W=1 L=4.15 mult=1
.ends sinvio_gate_coils

.subckt sinvio_source_coils SP SN TAIL
LEP SP LEP_R {le_henry}
REP LEP_R TAIL {6.283185307*coil_fq*le_henry/coil_q}
LEN SN LEN_R {le_henry}
REN LEN_R TAIL {6.283185307*coil_fq*le_henry/coil_q}
CEPS SP 0 {le_cap}
CEPT TAIL 0 {le_cap}
CENS SN 0 {le_cap}
CENT TAIL 0 {le_cap}
.ends sinvio_source_coils

* CORE WELLS
* Each core device sits in isolated p-wells on its source over a deep n-well on VDD (126 um2 and
* 69 um of p-well edge a side). Magic extracts only a linear share of that junction, 0.12 fF/um2.
* The rest is kept here as the kit diode's capacitance at the running reverse bias (43 fF at 1.1 V),
* because the diode itself, forward biased when a source swings above VDD at the top codes, stopped
* the transient at ff_hot with a timestep too small. Forward bias is judged by the stress row.
.subckt sinvio_core_wells SP SN VDD
CWP SP VDD 43f
CWN SN VDD 43f
.ends sinvio_core_wells

* CONTROL LOGIC IN CO-SIMULATION
* The kit-cell netlist of sinvio_ctrl, run in Icarus through d_cosim, stands in for its transistors
* where a bench needs speed; the whole circuit runs about 2.5 times faster. The bridges give 20 ps at
* the inputs, one 100 ps cell delay and 100 ps edges, and the logic draws nothing from VDD.
.subckt sinvio_ctrl_cosim EN CLK CMP ENA FC CLKG READY VDD VSS
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sinvio_ctrl.vvp"] delay=100p
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
AIN [EN CLK CMP] [logic_en logic_clk logic_cmp] ctrl_in
ALOGIC [logic_en logic_clk logic_cmp] [logic_ena logic_fc logic_clkg logic_ready] ctrl_gates
AOUT [logic_ena logic_fc logic_clkg logic_ready] [ENA FC CLKG READY] ctrl_out
.ends sinvio_ctrl_cosim

* ANALOG BLOCKS
.subckt sinvio_analog VDD VSS B2 B1 B0 VTUNE IREF ENA FC CLKG CMP IP IN QP QN
XTAIL IREF ENA FC TAIL VBG VCMD VVAR VDD VSS sinvio_tail
XCORE GP GN SP SN VDD VSS sinvio_core
XWELL SP SN VDD sinvio_core_wells
XLB GP GN VBG sinvio_gate_coils
XLE SP SN TAIL sinvio_source_coils
XVAR SP SN VTUNE VVAR VSS sinvio_varactor
XBANK SP SN B2 B1 B0 ENA VDD VSS sinvio_bank
XBUF GP GN DP DN ENA VCMD VDD VSS sinvio_buffer
XDIV DP DN IP IN QP QN ENA VDD VSS sinvio_divider
XPK DP DN VPK VTH ENA VDD VSS sinvio_peakdet
XCMP VPK VTH CLKG CMP VDD VSS sinvio_comparator
.ends sinvio_analog

* MACRO
.subckt sinvio VDD VSS EN B2 B1 B0 VTUNE IREF CLK READY IP IN QP QN
XCTRL EN CLK CMP ENA FC CLKG READY VDD VSS sinvio_ctrl
XANALOG VDD VSS B2 B1 B0 VTUNE IREF ENA FC CLKG CMP IP IN QP QN sinvio_analog
.ends sinvio

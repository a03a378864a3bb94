* Sinvio top level

* COILS
* Lb and Le are lumped coils outside the drawn core, Q of 10 at band centre
.param lb_henry=20n le_henry=40n coil_q=10 coil_fq=2.43g

.subckt sinvio_gate_coils GP GN VBG
LBP GP LBP_R {lb_henry}
RBP LBP_R CM {6.283185307*coil_fq*lb_henry/coil_q}
LBN GN LBN_R {lb_henry}
RBN LBN_R CM {6.283185307*coil_fq*lb_henry/coil_q}
* common-mode damping, carries neither DC nor differential current
XRCM CM VBG sky130_fd_pr__res_generic_po W=1 L=4.15 mult=1
.ends sinvio_gate_coils

.subckt sinvio_source_coils SP SN TAIL
LEP SP LEP_R {le_henry}
REP LEP_R TAIL {6.283185307*coil_fq*le_henry/coil_q}
LEN SN LEN_R {le_henry}
REN LEN_R TAIL {6.283185307*coil_fq*le_henry/coil_q}
.ends sinvio_source_coils

* MACRO
.subckt sinvio VDD VSS EN B2 B1 B0 VTUNE IREF CLK READY IP IN QP QN
XCTRL EN CLK CMP ENA FC CLKG READY VDD VSS sinvio_ctrl
XTAIL IREF ENA FC TAIL VBG VCMD VDD VSS sinvio_tail
XCORE GP GN SP SN VDD VSS sinvio_core
XLB GP GN VBG sinvio_gate_coils
XLE SP SN TAIL sinvio_source_coils
XVAR SP SN VTUNE VSS sinvio_varactor
XBANK SP SN B2 B1 B0 ENA VDD VSS sinvio_bank
XBUF GP GN DP DN ENA VCMD VDD VSS sinvio_buffer
XDIV DP DN IP IN QP QN ENA VDD VSS sinvio_divider
XPK DP DN VPK VTH ENA VDD VSS sinvio_peakdet
XCMP VPK VTH CLKG CMP VDD VSS sinvio_comparator
.ends sinvio

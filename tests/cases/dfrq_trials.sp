* schematic trials of gs_dfrq_1 beside sg13g2_dfrbpq_1, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 27

* 50 ps from 20 to 80 % is a straight ramp of 83.33 ps from rail to rail
.param ramp=83.33p

* four input capacitances of sg13g2_inv_1 from the kit's Liberty of the corner
.param load=11.47f

* Widths are parameters of each subcircuit, and a trial overrides them on the
* instance. A device wider than one finger of its band (nMOS 0.96 um, pMOS
* 1.24 um) is split into equal fingers, as the drawn cell must split it.

* The chosen circuit. The input NAND and inverter give Dp = D & RESET_B, the
* master stores m and drives mb through a NAND with RESET_B, and the slave
* transmission gate passes mb, so the node it reads is always driven.
.subckt gs_dfrq_1 D CLK RESET_B Q VDD VSS
+ wnck1=0.63u wpck1=1.24u wnck2=0.30u wpck2=0.59u
+ wnd=0.45u wpd=0.62u wnrd=0.45u wprd=0.62u wndp=0.63u wpdp=1.23u wntm=0.63u wptm=1.23u
+ wnm=0.96u wpm=1.24u wnrm=0.96u wprm=0.30u wnfm=0.30u wpfm=0.30u
+ wnts=0.96u wpts=1.24u wnq=0.63u wpq=1.24u wnfs=0.30u wpfs=0.30u wprs=0.30u

* clock phases
XMN_CLKB clkb CLK VSS VSS sg13_lv_nmos w={wnck1} l=0.13u ng={ceil(wnck1/0.96u - 1e-3)} m=1
XMP_CLKB clkb CLK VDD VDD sg13_lv_pmos w={wpck1} l=0.13u ng={ceil(wpck1/1.24u - 1e-3)} m=1
XMN_CLKP clkp clkb VSS VSS sg13_lv_nmos w={wnck2} l=0.13u ng={ceil(wnck2/0.96u - 1e-3)} m=1
XMP_CLKP clkp clkb VDD VDD sg13_lv_pmos w={wpck2} l=0.13u ng={ceil(wpck2/1.24u - 1e-3)} m=1

* input NAND and inverter
XMN_D Db D n1 VSS sg13_lv_nmos w={wnd} l=0.13u ng={ceil(wnd/0.96u - 1e-3)} m=1
XMN_RD n1 RESET_B VSS VSS sg13_lv_nmos w={wnrd} l=0.13u ng={ceil(wnrd/0.96u - 1e-3)} m=1
XMP_D Db D VDD VDD sg13_lv_pmos w={wpd} l=0.13u ng={ceil(wpd/1.24u - 1e-3)} m=1
XMP_RD Db RESET_B VDD VDD sg13_lv_pmos w={wprd} l=0.13u ng={ceil(wprd/1.24u - 1e-3)} m=1
XMN_DP Dp Db VSS VSS sg13_lv_nmos w={wndp} l=0.13u ng={ceil(wndp/0.96u - 1e-3)} m=1
XMP_DP Dp Db VDD VDD sg13_lv_pmos w={wpdp} l=0.13u ng={ceil(wpdp/1.24u - 1e-3)} m=1

* master transmission gate, on while CLK is low
XMN_TM Dp clkb m VSS sg13_lv_nmos w={wntm} l=0.13u ng={ceil(wntm/0.96u - 1e-3)} m=1
XMP_TM Dp clkp m VDD sg13_lv_pmos w={wptm} l=0.13u ng={ceil(wptm/1.24u - 1e-3)} m=1

* master NAND, whose RESET_B pMOS is the master's reset device
XMN_M mb m n2 VSS sg13_lv_nmos w={wnm} l=0.13u ng={ceil(wnm/0.96u - 1e-3)} m=1
XMN_RM n2 RESET_B VSS VSS sg13_lv_nmos w={wnrm} l=0.13u ng={ceil(wnrm/0.96u - 1e-3)} m=1
XMP_M mb m VDD VDD sg13_lv_pmos w={wpm} l=0.13u ng={ceil(wpm/1.24u - 1e-3)} m=1
XMP_RM mb RESET_B VDD VDD sg13_lv_pmos w={wprm} l=0.13u ng={ceil(wprm/1.24u - 1e-3)} m=1

* master feedback, a clocked inverter from mb to m, on while CLK is high
XMN_FM1 m clkp f1 VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMN_FM2 f1 mb VSS VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMP_FM1 m clkb f2 VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1
XMP_FM2 f2 mb VDD VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1

* slave transmission gate, on while CLK is high
XMN_TS mb clkp s VSS sg13_lv_nmos w={wnts} l=0.13u ng={ceil(wnts/0.96u - 1e-3)} m=1
XMP_TS mb clkb s VDD sg13_lv_pmos w={wpts} l=0.13u ng={ceil(wpts/1.24u - 1e-3)} m=1

* output inverter
XMN_Q Q s VSS VSS sg13_lv_nmos w={wnq} l=0.13u ng={ceil(wnq/0.96u - 1e-3)} m=1
XMP_Q Q s VDD VDD sg13_lv_pmos w={wpq} l=0.13u ng={ceil(wpq/1.24u - 1e-3)} m=1

* slave feedback, a clocked inverter from Q to s, on while CLK is low, with
* RESET_B in series in its pull-down and the slave's reset pMOS on s
XMN_FS1 s clkb g1 VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMN_FS2 g1 Q g2 VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMN_FS3 g2 RESET_B VSS VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMP_FS1 s clkp g3 VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
XMP_FS2 g3 Q VDD VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
XMP_RS s RESET_B VDD VDD sg13_lv_pmos w={wprs} l=0.13u ng={ceil(wprs/1.24u - 1e-3)} m=1
.ends gs_dfrq_1

* The first topology tried (28 transistors). The slave transmission gate reads
* m, which only the master's clocked inverter drives while CLK is high.
.subckt dfrq_slave_m D CLK RESET_B Q VDD VSS
+ wnck1=0.63u wpck1=1.24u wnck2=0.30u wpck2=0.59u
+ wnd=0.45u wpd=0.62u wnrd=0.45u wprd=0.62u wntm=0.63u wptm=1.23u
+ wnmi=0.30u wpmi=0.59u wnfm=0.30u wpfm=0.30u wprm=0.30u
+ wnts=0.96u wpts=1.24u wnq=0.63u wpq=1.24u wnfs=0.30u wpfs=0.30u wprs=0.30u
XMN_CLKB clkb CLK VSS VSS sg13_lv_nmos w={wnck1} l=0.13u ng={ceil(wnck1/0.96u - 1e-3)} m=1
XMP_CLKB clkb CLK VDD VDD sg13_lv_pmos w={wpck1} l=0.13u ng={ceil(wpck1/1.24u - 1e-3)} m=1
XMN_CLKP clkp clkb VSS VSS sg13_lv_nmos w={wnck2} l=0.13u ng={ceil(wnck2/0.96u - 1e-3)} m=1
XMP_CLKP clkp clkb VDD VDD sg13_lv_pmos w={wpck2} l=0.13u ng={ceil(wpck2/1.24u - 1e-3)} m=1
XMN_D Db D n1 VSS sg13_lv_nmos w={wnd} l=0.13u ng={ceil(wnd/0.96u - 1e-3)} m=1
XMN_RD n1 RESET_B VSS VSS sg13_lv_nmos w={wnrd} l=0.13u ng={ceil(wnrd/0.96u - 1e-3)} m=1
XMP_D Db D VDD VDD sg13_lv_pmos w={wpd} l=0.13u ng={ceil(wpd/1.24u - 1e-3)} m=1
XMP_RD Db RESET_B VDD VDD sg13_lv_pmos w={wprd} l=0.13u ng={ceil(wprd/1.24u - 1e-3)} m=1
XMN_TM Db clkb m VSS sg13_lv_nmos w={wntm} l=0.13u ng={ceil(wntm/0.96u - 1e-3)} m=1
XMP_TM Db clkp m VDD sg13_lv_pmos w={wptm} l=0.13u ng={ceil(wptm/1.24u - 1e-3)} m=1
XMN_MI mb m VSS VSS sg13_lv_nmos w={wnmi} l=0.13u ng={ceil(wnmi/0.96u - 1e-3)} m=1
XMP_MI mb m VDD VDD sg13_lv_pmos w={wpmi} l=0.13u ng={ceil(wpmi/1.24u - 1e-3)} m=1
XMN_FM1 m clkp f1 VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMN_FM2 f1 mb f3 VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMN_FM3 f3 RESET_B VSS VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMP_FM1 m clkb f2 VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1
XMP_FM2 f2 mb VDD VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1
XMP_RM m RESET_B VDD VDD sg13_lv_pmos w={wprm} l=0.13u ng={ceil(wprm/1.24u - 1e-3)} m=1
XMN_TS m clkp s VSS sg13_lv_nmos w={wnts} l=0.13u ng={ceil(wnts/0.96u - 1e-3)} m=1
XMP_TS m clkb s VDD sg13_lv_pmos w={wpts} l=0.13u ng={ceil(wpts/1.24u - 1e-3)} m=1
XMN_Q Q s VSS VSS sg13_lv_nmos w={wnq} l=0.13u ng={ceil(wnq/0.96u - 1e-3)} m=1
XMP_Q Q s VDD VDD sg13_lv_pmos w={wpq} l=0.13u ng={ceil(wpq/1.24u - 1e-3)} m=1
XMN_FS1 s clkb g1 VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMN_FS2 g1 Q g2 VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMN_FS3 g2 RESET_B VSS VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMP_FS1 s clkp g3 VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
XMP_FS2 g3 Q VDD VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
XMP_RS s RESET_B VDD VDD sg13_lv_pmos w={wprs} l=0.13u ng={ceil(wprs/1.24u - 1e-3)} m=1
.ends dfrq_slave_m

* The second topology tried (30 transistors), the order of the kit's flip-flop
* with one output inverter. The slave reads mb, and Q is driven from the slave's
* NAND output sb, one stage after the slave's node s.
.subckt dfrq_q_nand D CLK RESET_B Q VDD VSS
+ wnck1=0.63u wpck1=1.24u wnck2=0.30u wpck2=0.59u
+ wnd=0.45u wpd=0.62u wnrd=0.45u wprd=0.62u wntm=0.63u wptm=1.23u
+ wnmi=0.63u wpmi=1.24u wnfm=0.30u wpfm=0.30u wprm=0.30u
+ wnts=0.96u wpts=1.24u wns=0.96u wps=1.24u wnrs=0.96u wprs=0.30u wnq=0.63u wpq=1.24u wnfs=0.30u wpfs=0.30u
XMN_CLKB clkb CLK VSS VSS sg13_lv_nmos w={wnck1} l=0.13u ng={ceil(wnck1/0.96u - 1e-3)} m=1
XMP_CLKB clkb CLK VDD VDD sg13_lv_pmos w={wpck1} l=0.13u ng={ceil(wpck1/1.24u - 1e-3)} m=1
XMN_CLKP clkp clkb VSS VSS sg13_lv_nmos w={wnck2} l=0.13u ng={ceil(wnck2/0.96u - 1e-3)} m=1
XMP_CLKP clkp clkb VDD VDD sg13_lv_pmos w={wpck2} l=0.13u ng={ceil(wpck2/1.24u - 1e-3)} m=1
XMN_D Db D n1 VSS sg13_lv_nmos w={wnd} l=0.13u ng={ceil(wnd/0.96u - 1e-3)} m=1
XMN_RD n1 RESET_B VSS VSS sg13_lv_nmos w={wnrd} l=0.13u ng={ceil(wnrd/0.96u - 1e-3)} m=1
XMP_D Db D VDD VDD sg13_lv_pmos w={wpd} l=0.13u ng={ceil(wpd/1.24u - 1e-3)} m=1
XMP_RD Db RESET_B VDD VDD sg13_lv_pmos w={wprd} l=0.13u ng={ceil(wprd/1.24u - 1e-3)} m=1
XMN_TM Db clkb m VSS sg13_lv_nmos w={wntm} l=0.13u ng={ceil(wntm/0.96u - 1e-3)} m=1
XMP_TM Db clkp m VDD sg13_lv_pmos w={wptm} l=0.13u ng={ceil(wptm/1.24u - 1e-3)} m=1
XMN_MI mb m VSS VSS sg13_lv_nmos w={wnmi} l=0.13u ng={ceil(wnmi/0.96u - 1e-3)} m=1
XMP_MI mb m VDD VDD sg13_lv_pmos w={wpmi} l=0.13u ng={ceil(wpmi/1.24u - 1e-3)} m=1
XMN_FM1 m clkp f1 VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMN_FM2 f1 mb f3 VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMN_FM3 f3 RESET_B VSS VSS sg13_lv_nmos w={wnfm} l=0.13u ng={ceil(wnfm/0.96u - 1e-3)} m=1
XMP_FM1 m clkb f2 VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1
XMP_FM2 f2 mb VDD VDD sg13_lv_pmos w={wpfm} l=0.13u ng={ceil(wpfm/1.24u - 1e-3)} m=1
XMP_RM m RESET_B VDD VDD sg13_lv_pmos w={wprm} l=0.13u ng={ceil(wprm/1.24u - 1e-3)} m=1
XMN_TS mb clkp s VSS sg13_lv_nmos w={wnts} l=0.13u ng={ceil(wnts/0.96u - 1e-3)} m=1
XMP_TS mb clkb s VDD sg13_lv_pmos w={wpts} l=0.13u ng={ceil(wpts/1.24u - 1e-3)} m=1
XMN_S sb s h1 VSS sg13_lv_nmos w={wns} l=0.13u ng={ceil(wns/0.96u - 1e-3)} m=1
XMN_RS h1 RESET_B VSS VSS sg13_lv_nmos w={wnrs} l=0.13u ng={ceil(wnrs/0.96u - 1e-3)} m=1
XMP_S sb s VDD VDD sg13_lv_pmos w={wps} l=0.13u ng={ceil(wps/1.24u - 1e-3)} m=1
XMP_RS sb RESET_B VDD VDD sg13_lv_pmos w={wprs} l=0.13u ng={ceil(wprs/1.24u - 1e-3)} m=1
XMN_Q Q sb VSS VSS sg13_lv_nmos w={wnq} l=0.13u ng={ceil(wnq/0.96u - 1e-3)} m=1
XMP_Q Q sb VDD VDD sg13_lv_pmos w={wpq} l=0.13u ng={ceil(wpq/1.24u - 1e-3)} m=1
XMN_FS1 s clkb g1 VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMN_FS2 g1 sb VSS VSS sg13_lv_nmos w={wnfs} l=0.13u ng={ceil(wnfs/0.96u - 1e-3)} m=1
XMP_FS1 s clkp g3 VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
XMP_FS2 g3 sb VDD VDD sg13_lv_pmos w={wpfs} l=0.13u ng={ceil(wpfs/1.24u - 1e-3)} m=1
.ends dfrq_q_nand

.include dfrq_bench.sp

.end

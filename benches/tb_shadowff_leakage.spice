* shadowff sleep leakage by block, schematic view
.include corner.inc
.include dut.inc
.include kit.inc

.option gmin=1e-15

* One copy of every block per sleep state: CLK low, so W low, WB high and the
* delayed clock high. Each block of each copy has its own supply.
.subckt sleep_state Pmain Pdelay Pwgen Pshadow Pcmp Pref Pcell dv=0 qv=0
Vclk CLK 0 0
Vd D 0 {dv*vdd}
Vdn DN 0 {vdd-dv*vdd}
Vhigh HIGH 0 {vdd}
Vq Qs 0 {qv*vdd}
Vsh SHs 0 {vdd-qv*vdd}
Vshb SHBs 0 {qv*vdd}
Xmain CLK D 0 0 Pmain Pmain Qm DNm S almon_mainff
Xdelay CLK 0 0 Pdelay Pdelay CLKDm almon_delay
Xwgen CLK HIGH 0 0 Pwgen Pwgen WBm Wm almon_wgen
Xshadow DN 0 HIGH 0 0 Pshadow Pshadow SH SHBm almon_shadow
Xcell CLK D 0 0 Pcell Pcell Qc ERRc almon__shadowff_1
Xcmp Qs SHs SHBs 0 0 0 Pcmp Pcmp ERRm almon_cmp
Xref CLK D 0 0 Pref Pref Qr sky130_fd_sc_hd__dfxtp_1

.ends

* SUPPLIES
Vmain Pmain 0 {vdd}
Vdelay Pdelay 0 {vdd}
Vwgen Pwgen 0 {vdd}
Vshadow Pshadow 0 {vdd}
Vcmp Pcmp 0 {vdd}
Vref Pref 0 {vdd}
Vcell Pcell 0 {vdd}

* STATES (D, stored bit)
X00 Pmain Pdelay Pwgen Pshadow Pcmp Pref Pcell sleep_state dv=0 qv=0
X01 Pmain Pdelay Pwgen Pshadow Pcmp Pref Pcell sleep_state dv=0 qv=1
X10 Pmain Pdelay Pwgen Pshadow Pcmp Pref Pcell sleep_state dv=1 qv=0
X11 Pmain Pdelay Pwgen Pshadow Pcmp Pref Pcell sleep_state dv=1 qv=1
.nodeset v(x00.S)=0 v(x00.SH)={vdd} v(x01.S)={vdd} v(x01.SH)=0
.nodeset v(x10.S)=0 v(x10.SH)={vdd} v(x11.S)={vdd} v(x11.SH)=0
.nodeset v(x00.xcell.s)=0 v(x00.xcell.sh)={vdd} v(x01.xcell.s)={vdd} v(x01.xcell.sh)=0
.nodeset v(x10.xcell.s)=0 v(x10.xcell.sh)={vdd} v(x11.xcell.s)={vdd} v(x11.xcell.sh)=0
.nodeset v(x00.xref.a_891_413)=0 v(x01.xref.a_891_413)={vdd}
.nodeset v(x10.xref.a_891_413)=0 v(x11.xref.a_891_413)={vdd}

.control
set num_threads=1
op
let supply = v(Pmain)
let main_pw = -i(vmain)*supply/4*1e12
let delay_pw = -i(vdelay)*supply/4*1e12
let wgen_pw = -i(vwgen)*supply/4*1e12
let shadow_pw = -i(vshadow)*supply/4*1e12
let cmp_pw = -i(vcmp)*supply/4*1e12
let dfxtp_pw = -i(vref)*supply/4*1e12
let cell_pw = -i(vcell)*supply/4*1e12
let total_pw = main_pw + delay_pw + wgen_pw + shadow_pw + cmp_pw
let added_pw = total_pw - main_pw
let added_share = added_pw/dfxtp_pw
let leakage_ratio = total_pw/dfxtp_pw
* The whole cell in the same states is a second opinion on the block sum.
let cell_vs_blocks = cell_pw/total_pw
let stored_check = (v(x01.S) gt 0.9*supply) and (v(x00.S) lt 0.1*supply) and (v(x11.S) gt 0.9*supply) and (v(x10.S) lt 0.1*supply)
let stored_check_cell = (v(x01.xcell.s) gt 0.9*supply) and (v(x00.xcell.s) lt 0.1*supply) and (v(x11.xcell.sh) lt 0.1*supply) and (v(x10.xcell.sh) gt 0.9*supply)
print main_pw delay_pw wgen_pw shadow_pw cmp_pw total_pw cell_pw cell_vs_blocks dfxtp_pw added_share leakage_ratio stored_check stored_check_cell
.endc
.end

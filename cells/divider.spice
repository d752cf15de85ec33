* ==========================================================================
* divider.spice : TSPC 2/3 chain, moduli 8 to 31
* ==========================================================================

* --------------------------------------------------------------------------
* 2/3 cell
* --------------------------------------------------------------------------
* Three TSPC flops on the rising edge of ck. Flop a is the output clock,
* flop b inserts the extra input period and flop e is the end-of-cycle
* pulse for the cell before. Each flop output is the complement of its D.

.subckt divcell ck m p a e VDD VSS

* program bit complement
xpbp  pb    p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
xpbn  pb    p     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* flop a, D = not(a or b)
xa1p1 a_n1  ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xa1p2 a_n1  bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xa1p3 a_x   ck    a_n1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xa1n1 a_x   ab    a_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa1n2 a_n2  bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa2p  a_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xa2n1 a_y   a_x   a_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa2n2 a_n3  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa3p  ab    a_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives two gates and an inverter
xa3n1 ab    ck    a_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xa3n2 a_n4  a_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xaip  a     ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ clocks the next cell
xain  a     ab    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ clocks the next cell

* flop b, D = a and m and p
xb1p1 b_n1  a     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p2 b_n1  m     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p3 b_n1  p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p4 b_x   ck    b_n1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xb1n1 b_x   a     b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n2 b_n2  m     b_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n3 b_n3  p     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb2p  b_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xb2n1 b_y   b_x   b_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb2n2 b_n4  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb3p  bb    b_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives flop a and an inverter
xb3n1 bb    ck    b_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xb3n2 b_n5  b_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xbip  b     bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ local, two gates
xbin  b     bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ local, two gates

* flop e, D = (a and m and not p) or b
xe1p1 e_n1  b     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p2 e_n2  a     e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p3 e_n2  m     e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p4 e_n2  pb    e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p5 e_x   ck    e_n2  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1n1 e_x   a     e_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n2 e_n3  m     e_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n3 e_n4  pb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n4 e_x   b     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ single, minimum
xe2p  e_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xe2n1 e_y   e_x   e_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xe2n2 e_n5  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xe3p  eb    e_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives one inverter
xe3n1 eb    ck    e_n6  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xe3n2 e_n6  e_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xeip  e     eb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ sharp edge for the retime flop
xein  e     eb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ sharp edge for the retime flop

* wire estimate
cwa   a     VSS   3f
cwe   e     VSS   2f
cwab  ab    VSS   1f
cwbb  bb    VSS   1f
cwb   b     VSS   1f
cweb  eb    VSS   0.5f
cwx   a_x   VSS   0.5f
.ends divcell

* --------------------------------------------------------------------------
* second cell
* --------------------------------------------------------------------------
* The 2/3 cell with flop e replaced by a latch that is open while ck is
* low. The first cell reads e one period of its own clock after ck rises,
* and a flop's clock-to-output delay took most of that period at ss. The
* latch settles while ck is low, well ahead of the read, and holds while
* ck is high. Node e_x can still fall while ck is high, which e_z ignores
* because its pull-up is gated by ck.

.subckt divsecond ck m p a e VDD VSS

* program bit complement
xpbp  pb    p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
xpbn  pb    p     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* flop a, D = not(a or b)
xa1p1 a_n1  ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xa1p2 a_n1  bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xa1p3 a_x   ck    a_n1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xa1n1 a_x   ab    a_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa1n2 a_n2  bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa2p  a_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xa2n1 a_y   a_x   a_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa2n2 a_n3  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa3p  ab    a_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives two gates and an inverter
xa3n1 ab    ck    a_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xa3n2 a_n4  a_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xaip  a     ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ clocks the next cell
xain  a     ab    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ clocks the next cell

* flop b, D = a and m and p
xb1p1 b_n1  a     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p2 b_n1  m     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p3 b_n1  p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p4 b_x   ck    b_n1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xb1n1 b_x   a     b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n2 b_n2  m     b_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n3 b_n3  p     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb2p  b_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xb2n1 b_y   b_x   b_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb2n2 b_n4  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb3p  bb    b_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives flop a and an inverter
xb3n1 bb    ck    b_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xb3n2 b_n5  b_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xbip  b     bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ local, two gates
xbin  b     bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ local, two gates

* latch e, open while ck is low, D = (a and m and not p) or b
xe1p1 e_n1  b     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p2 e_n2  a     e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p3 e_n2  m     e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p4 e_n2  pb    e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p5 e_x   ck    e_n2  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1n1 e_x   a     e_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n2 e_n3  m     e_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n3 e_n4  pb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n4 e_x   b     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ single, minimum
xe2p1 e_n5  ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ keeps z while ck is high
xe2p2 e_z   e_x   e_n5  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ keeps z while ck is high
xe2n  e_z   e_x   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one inverter gate
xe3p  eb    e_z   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
xe3n  eb    e_z   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
xeip  e     eb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ first cell flops b and e
xein  e     eb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ first cell flops b and e

* wire estimate
cwa   a     VSS   3f
cwe   e     VSS   2f
cwab  ab    VSS   1f
cwbb  bb    VSS   1f
cwb   b     VSS   1f
cweb  eb    VSS   0.5f
cwz   e_z   VSS   0.5f
cwx   a_x   VSS   0.5f
.ends divsecond

* --------------------------------------------------------------------------
* last cell with hold
* --------------------------------------------------------------------------
* While ext is low the cell is loaded every cycle with its start state
* (a high, b and e low), so that a change to four cells starts on a full
* count. The range-select gate for the cell before is included here.

.subckt divlast ck p ext mout VDD VSS

* complements
xpbp  pb    p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
xpbn  pb    p     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum
xxbp  extb  ext   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, minimum
xxbn  extb  ext   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum

* flop a, D = not ext or not(a or b)
xa1p1 a_n1  ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xa1p2 a_n1  bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xa1p3 a_n2  extb  a_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xa1p4 a_x   ck    a_n2  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xa1n1 a_x   ab    a_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa1n2 a_n3  bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xa1n3 a_x   extb  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ single, minimum
xa2p  a_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xa2n1 a_y   a_x   a_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa2n2 a_n4  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xa3p  ab    a_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives two gates and an inverter
xa3n1 ab    ck    a_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xa3n2 a_n5  a_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xaip  a     ab    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ local, four gates
xain  a     ab    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ local, four gates

* flop b, D = a and p and ext
xb1p1 b_n1  a     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p2 b_n1  p     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p3 b_n1  ext   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series with ck
xb1p4 b_x   ck    b_n1  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xb1n1 b_x   a     b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n2 b_n2  p     b_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb1n3 b_n3  ext   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xb2p  b_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xb2n1 b_y   b_x   b_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb2n2 b_n4  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xb3p  bb    b_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives flop a and an inverter
xb3n1 bb    ck    b_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xb3n2 b_n5  b_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xbip  b     bb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ local, two gates
xbin  b     bb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ local, two gates

* flop e, D = ext and ((a and not p) or b)
xe1p1 e_n1  b     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p2 e_n2  a     e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p3 e_n2  pb    e_n1  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1p4 e_n2  ext   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bypass of the b and a stack
xe1p5 e_x   ck    e_n2  VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series with ck
xe1n1 e_x   ext   e_n3  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n2 e_n3  a     e_n4  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n3 e_n4  pb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of three
xe1n4 e_n3  b     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ stack of two
xe2p  e_y   ck    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xe2n1 e_y   e_x   e_n5  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xe2n2 e_n5  ck    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xe3p  eb    e_y   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the select gate
xe3n1 eb    ck    e_n6  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xe3n2 e_n6  e_y   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race

* range select, mout = e or not ext
xs1p  mout  eb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static nand
xs2p  mout  ext   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static nand
xs1n  mout  eb    s_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two
xs2n  s_n1  ext   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two

* wire estimate
cwm   mout  VSS   2f
cwab  ab    VSS   1f
cwbb  bb    VSS   1f
cwa   a     VSS   1f
cwb   b     VSS   1f
.ends divlast

* --------------------------------------------------------------------------
* chain
* --------------------------------------------------------------------------

.subckt divider clk mod4 mod3 mod2 mod1 mod0 out first VDD VSS

* cells, first to last
x0    clk   m1    mod0  c1    first VDD VSS  divcell
x1    c1    m2    mod1  c2    m1    VDD VSS  divsecond
x2    c2    m3    mod2  c3    m2    VDD VSS  divcell
x3    c3    mod3  mod4  m3    VDD   VSS      divlast

* output, rising where cell 2 ends its pulse
xop   out   m2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 fF in about 60 ps
xon   out   m2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 fF in about 60 ps

* wire estimate
cwclk clk   VSS   3f
cwc1  c1    VSS   2f
cwc2  c2    VSS   2f
cwc3  c3    VSS   2f
cwm1  m1    VSS   2f
cwm2  m2    VSS   2f
cwm3  m3    VSS   2f
cwout out   VSS   3f
cwfst first VSS   2f
.ends divider

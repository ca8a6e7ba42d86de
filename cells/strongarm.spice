* strongarm: clocked StrongARM comparator with a NOR SR latch, IHP SG13G2 sg13_lv devices.
*
* Ports: vdd vss inp inn clk outp outn
*   clk low : precharge. Tail off, the four internal nodes (p q a b) pulled to vdd, no static
*             current path (leakage only); the SR latch holds the last decision.
*   clk high: evaluation. outp high means v(inp) > v(inn) at the rising edge of clk.
*   Inputs at the amplifier's output common mode, 0.65 to 0.9 V.
*   Load assumed on each output: one sg13g2_buf_1 input plus ~5 fF of wiring.
*
* Devices: sg13_lv_nmos / sg13_lv_pmos (w, l, ng) with as/ad/ps/pd left at 0, so the kit's
* subcircuit computes the junction areas and perimeters itself from w, ng and its own z1/z2.
* Every device of the cell uses 1 um fingers (w/ng = 1u), so thresholds track between units.
* Matched halves are separate instances (own mismatch draw), never m copies.
*
* Offset budget (sensitivities from runs at ss, 1.08 V, -20 C, 1 mV ramp steps of 0.2 mV):
* the input pair refers 1:1, the cross-coupled nMOS about 0.22:1, the cross-coupled pMOS and
* the precharge devices under 0.1:1. Kit mismatch: sigma(dVth) = 3.9 mV um / sqrt(W L) (nMOS),
* 2.2 mV um / sqrt(W L) (pMOS).
*
* Defined start (design review F9): the SR latch is skewed so that it powers up, and falls back
* from any undefined state, with outp low and outn high. In NOR_P the pull-down gated by outn is
* strong (4u/0.13u) and the pull-up gated by outn is weak (1u/1u); in NOR_N the reverse. The
* latch resolves near vdd = 0.15 V on a slow ramp, in weak inversion, where this 30:1 W/L ratio
* outweighs the inverters' mismatch (a 2:1 skew with L = 0.39u failed 4 of 100 power-ups, at
* fast 85 C and ss 85 C on the 10 us ramp; this one none of 160).
* A MIM capacitor ties outn to vdd and another ties outp to vss, so that on a fast supply ramp
* outn follows vdd up and outp stays down. The skew sits only on devices gated by the latch's
* own outputs, behind the inverters: the StrongARM nodes a and b see identical loads.
*
* Node names: t tail, p/q drains of the input pair, a/b regeneration nodes (a falls when
* inp > inn), an/bn their inverses, y1/y2 middle of the NOR pull-up stacks.

.subckt strongarm vdd vss inp inn clk outp outn

* Input pair: it is the offset (1:1). W L = 16 um^2 gives sigma(dVth) = 0.98 mV a device,
* 1.4 mV for the pair. W/L = 16 with L = 1u: low current density under the weak tail, so
* high gm/Id and a large pre-gain before the latch (divides the latch devices' mismatch).
XM1 p inp t vss sg13_lv_nmos w=16u l=1u ng=16
XM2 q inn t vss sg13_lv_nmos w=16u l=1u ng=16

* Clocked tail: deliberately weak (1u/1u). With a 4u/0.13u tail the cross-coupled nMOS
* referred 0.58:1 to the input; this one sets the pair's current density low, their share
* falls to 0.22:1, and the decision at 1 mV still takes under 3 ns at ss, 1.08 V, -20 C.
* Long L also cuts the tail's leakage in precharge.
XMT t clk vss vss sg13_lv_nmos w=1u l=1u ng=1

* Cross-coupled nMOS: regeneration; their threshold shifts the instant each side starts
* to discharge a or b. 4u/0.5u: sigma(dVth) 2.8 mV a device, 0.86 mV at the input for the
* pair; larger ones add capacitance at p and q and refer more, not less.
XM3 a b p vss sg13_lv_nmos w=4u l=0.5u ng=4
XM4 b a q vss sg13_lv_nmos w=4u l=0.5u ng=4

* Cross-coupled pMOS: restore a or b to vdd; 4u/0.5u, they refer under 0.05:1.
XM5 a b vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4
XM6 b a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4

* Precharge of all four internal nodes while clk is low: removes memory of the last decision
* (hysteresis) and leaves no static current; 2 fingers recharge a and b within a few ns.
XM7 a clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM8 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM9 p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM10 q clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* Inverters on a and b: their input capacitance is the same whichever state the latch holds
* (a NAND latch straight on a and b gave 16 mV, then 1 mV, of hysteresis).
XIAN an a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIAP an a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XIBN bn b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIBP bn b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* NOR SR latch, NOR_N: outn = NOR(an, outp). Strong pull-up, weak pull-down (start-up skew).
XNNA outn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNNF outn outp vss vss sg13_lv_nmos w=1u l=1u ng=1
XNPA y1 an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XNPF outn outp y1 vdd sg13_lv_pmos w=4u l=0.13u ng=4

* NOR SR latch, NOR_P: outp = NOR(bn, outn). Weak pull-up, strong pull-down (start-up skew).
XPNA outp bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPNF outp outn vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XPPA y2 bn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XPPF outp outn y2 vdd sg13_lv_pmos w=1u l=1u ng=1

* Start-up skew capacitors (about 6 fF each): outn to vdd, outp to vss.
XCN vdd outn cap_cmim w=2u l=2u
XCP outp vss cap_cmim w=2u l=2u

* Estimated wire loads of the cell's own routing (not drawn yet; ~15 x 15 um north of the
* core, docs/design.md, section 10): ~8 um of Metal1/Metal2 a net at ~0.12 fF/um, to vss, the
* same on both sides so that the offset is not moved; y1, y2 abut their devices. The outputs
* are counted where they leave the cell (dec in amp; the comp bench's 5 fF).
cwp  p  vss 1f
cwq  q  vss 1f
cwa  a  vss 1f
cwb  b  vss 1f
cwan an vss 1f
cwbn bn vss 1f
cwt  t  vss 1f
.ends strongarm

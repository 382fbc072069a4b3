* ============================================================================
* slamixcal_comp.spice: StrongARM comparator with input low-pass
* ============================================================================
.subckt slamixcal_comp VDD VSS inp inn clk en q

* ----------------------------------------------------------------------------
* Input low-pass
* ----------------------------------------------------------------------------
* Two RC sections, because one pole cannot both keep the 960 MHz ripple under
* 0.3 mV and settle a 12 mV step to 0.2 mV in 25 ns over the RC corner spread.
XR1p  inp   fp    VSS  rppd w=1u l=19u        ; 5 kOhm, light load on the IF pin
XR1n  inn   fn    VSS  rppd w=1u l=19u
XC1p  fp    VSS   cap_cmim w=13.5u l=13.5u    ; 0.28 pF
XC1n  fn    VSS   cap_cmim w=13.5u l=13.5u
XR2p  fp    gp    VSS  rppd w=1u l=19u
XR2n  fn    gn    VSS  rppd w=1u l=19u
XC2p  gp    VSS   cap_cmim w=11.5u l=11.5u    ; 0.2 pF, plus the pair's gate
XC2n  gn    VSS   cap_cmim w=11.5u l=11.5u

* ----------------------------------------------------------------------------
* Clock gate and enable
* ----------------------------------------------------------------------------
XMeb1 enb   en    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMeb2 enb   en    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* The enb device sits at VDD so that a running clk moves no charge from VDD
* while en is low.
XMcg1 cgx   enb   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
XMcg2 clkn  clk   cgx  VDD  sg13_lv_pmos w=2u   l=0.13u
XMcg3 clkn  clk   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMcg4 clkn  enb   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

XMck1 clki  clkn  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMck2 clki  clkn  VDD  VDD  sg13_lv_pmos w=2u   l=0.13u   ; tail and four reset gates

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMt   tail  clki  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u   ; limits the current, pair gm/ID near 15

* A trickle through the pair during reset lets xp and xn follow the input
* within the high phase. Without it they keep the last strong decision.
XMk   tail  enb   VDD  VDD  sg13_lv_pmos w=0.15u l=2u

* input pair, inn drives the side that pulls outp high
* Each side is four unit devices for a common-centroid array. The kit draws
* length mismatch per device, without area scaling, so the units also average it.
XMin1 xp    gn    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4  ; 16.8 um2 a side, 0.76 mV sigma
XMin2 xp    gn    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMin3 xp    gn    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMin4 xp    gn    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMip1 xn    gp    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMip2 xn    gp    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMip3 xn    gp    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4
XMip4 xn    gp    tail VDD  sg13_lv_pmos w=12u  l=0.35u ng=4

XMlp1 outp  outn  xp   VDD  sg13_lv_pmos w=1u   l=0.2u
XMlp2 outp  outn  xp   VDD  sg13_lv_pmos w=1u   l=0.2u
XMln1 outn  outp  xn   VDD  sg13_lv_pmos w=1u   l=0.2u
XMln2 outn  outp  xn   VDD  sg13_lv_pmos w=1u   l=0.2u
XMnp  outp  outn  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u
XMnn  outn  outp  VSS  VSS  sg13_lv_nmos w=1u   l=0.5u

* Only the outputs are reset. xp and xn then rest at the threshold of their
* own PMOS latch device, which cancels most of that pair's mismatch and
* decides sooner than a reset of all four nodes.
XMr1  outp  clki  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMr2  outn  clki  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
XMsi1 setb  outp  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMsi2 setb  outp  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMri1 rstb  outn  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMri2 rstb  outn  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* qi = nand(setb, qb)
XMa1  qi    setb  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMa2  qi    qb    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMa3  qi    setb  sa   VSS  sg13_lv_nmos w=1u   l=0.13u
XMa4  sa    qb    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u

* qb = nand(rstb, qi, en), so en low clears q
XMb1  qb    rstb  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMb2  qb    qi    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMb3  qb    en    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMb4  qb    rstb  sb1  VSS  sg13_lv_nmos w=1u   l=0.13u
XMb5  sb1   qi    sb2  VSS  sg13_lv_nmos w=1u   l=0.13u
XMb6  sb2   en    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u

XMo1  q     qb    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMo2  q     qb    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

.ends slamixcal_comp

* huesteer switch-drive latch
.subckt latch d clk clkb qp qn voff vdd vss wp=2u nf=1 wd=0.74u wc=0.3u buffer=1
* wp (nf fingers) sizes the output stage for the switch it drives, and wd the
* nands that drive it. The buffers from m and mb scale with buffer, which is
* also the latch's delay trim.

* data complement
XNI db d vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPI db d vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 $ delay_inverter slow_cold fo2

* input stages, open while clk is low
XPA1 pa d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XPA2 m clk pa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XNA2 m clkb na vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XNA1 na d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XPB1 pb db vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XPB2 mb clk pb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XNB2 mb clkb nb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF
XNB1 nb db vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of two into 5 fF

* keeper, closed while clk is high
XPK1 pk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XPK2 m clkb pk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XNK2 m clk nk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XNK1 nk mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XPL1 pl m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XPL2 mb clkb pl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XNL2 mb clk nl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, a fifth of the input stage
XNL1 nl m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, a fifth of the input stage

* drive buffers
* The nand inputs take m and mb through two inverters, because m and mb float
* for a moment at each clock edge and jump by up to 75 mV. Taken directly, that
* jump coupled onto the switch gates and kicked the low-range output by 1 LSB.
XNE1 em m vss vss sg13_lv_nmos w={0.74u*sqrt(buffer)} l=0.13u ng=1 $ delay_inverter slow_cold fo2, tapered into the scaled buffer, light load on m
XPE1 em m vdd vdd sg13_lv_pmos w={1.12u*sqrt(buffer)} l=0.13u ng=1 $ delay_inverter slow_cold fo2, tapered into the scaled buffer, light load on m
XND1 dp em vss vss sg13_lv_nmos w={1.48u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into wp + wn of nand gate
XPD1 dp em vdd vdd sg13_lv_pmos w={2.24u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into wp + wn of nand gate
XNE2 emb mb vss vss sg13_lv_nmos w={0.74u*sqrt(buffer)} l=0.13u ng=1 $ delay_inverter slow_cold fo2, tapered into the scaled buffer, light load on mb
XPE2 emb mb vdd vdd sg13_lv_pmos w={1.12u*sqrt(buffer)} l=0.13u ng=1 $ delay_inverter slow_cold fo2, tapered into the scaled buffer, light load on mb
XND2 dn emb vss vss sg13_lv_nmos w={1.48u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into wp + wn of nand gate
XPD2 dn emb vdd vdd sg13_lv_pmos w={2.24u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into wp + wn of nand gate

* switch drive
* Each gate swings between vdd (on) and voff (off), so both output devices are
* pmos: a pull-down to voff still has the whole gate voltage as vsg. A gate
* falls only once its code has risen and its partner's copy (cp, cn) is up, so
* it never falls before the partner is on. The pull-down takes its gate from
* the nand at once and the pull-up lets go one fast inverter later, which
* passes a little vdd current into voff but keeps the gate from floating.
XNEP1 pdp cn nep1 vss sg13_lv_nmos w={2*wd} l=0.13u ng=1 $ stack of two, copy on top for the last edge
XNEP2 nep1 dp vss vss sg13_lv_nmos w={2*wd} l=0.13u ng=1 $ stack of two
XPEP1 pdp dp vdd vdd sg13_lv_pmos w={wd} l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPEP2 pdp cn vdd vdd sg13_lv_pmos w={wd} l=0.13u ng=1 $ delay_inverter slow_cold fo2
XNUP pup pdp vss vss sg13_lv_nmos w={wd/2} l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPUP pup pdp vdd vdd sg13_lv_pmos w={4*wd} l=0.13u ng=1 $ skewed for a fast release of the pull-up
XPUQ qp pup vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ gmid_pmos slow_cold l=0.13, a third of the switch width lifts its gate line by the swing in about 50 ps
XPDQ voff pdp qp vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ as the pull-up, vsg is the gate voltage itself
XNEN1 pdn cp nen1 vss sg13_lv_nmos w={2*wd} l=0.13u ng=1 $ as the qp side
XNEN2 nen1 dn vss vss sg13_lv_nmos w={2*wd} l=0.13u ng=1
XPEN1 pdn dn vdd vdd sg13_lv_pmos w={wd} l=0.13u ng=1
XPEN2 pdn cp vdd vdd sg13_lv_pmos w={wd} l=0.13u ng=1
XNUN pun pdn vss vss sg13_lv_nmos w={wd/2} l=0.13u ng=1
XPUN pun pdn vdd vdd sg13_lv_pmos w={4*wd} l=0.13u ng=1
XPUQN qn pun vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ as XPUQ
XPDQN voff pdn qn vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ as XPDQ

* full-swing copies of the gates
* cp rises through a pmos scaled from the pull-up into a load scaled from the
* gate line, so it trails qp's rise over the corners. Its nmos is strong, so
* the interlock opens at once when the pull-up turns off.
XPCP cp pup vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 $ pull-up copy
XNCP cp pup vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPCN cn pun vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 $ pull-up copy
XNCN cn pun vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 $ delay_inverter slow_cold fo2

* estimated wire to the switch gates, about 10 um
Cwp qp vss 2f
Cwn qn vss 2f
.ends latch

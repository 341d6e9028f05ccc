* huesteer switch-drive latch
.subckt latch d clk clkb qp qn vdd vss wn=1u wp=4u nf=2 buffer=1
* wn and wp (nf fingers) size the output stage for the switch it drives. The
* nand buffers and the feedback delay scale with buffer, which is also the
* latch's delay trim: a larger buffer loads m and qp and delays the gates.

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
* Each output is a three-input nand of its own input, the other output and
* the other output delayed, so it falls only after the other has risen fully
* and never while the other is low. The device gated by dp or dn sits next to
* the output: with it lower in the stack, the inner nodes charge from the
* rising gate and pull it 25 mV below the rail.
XPP1 qp dp vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ gmid_pmos slow_cold l=0.13 gm/id 3, 4 um per 6 um of switch, 0.43 mA into its 20 fF of gate
XPP2 qp fn vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, holds qp while dp and dn are both high
XPP3 qp qn vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, holds qp while dp and dn are both high
XNP1 qp dp np1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise
XNP2 np1 qn np2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise
XNP3 np2 fn vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise
XPN1 qn dn vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={nf} $ gmid_pmos slow_cold l=0.13 gm/id 3, 4 um per 6 um of switch, 0.43 mA into its 20 fF of gate
XPN2 qn fp vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, holds qn while dp and dn are both high
XPN3 qn qp vdd vdd sg13_lv_pmos w={wn} l=0.13u ng=1 $ gmid_pmos slow_cold l=0.13 gm/id 3, holds qn while dp and dn are both high
XNN1 qn dn nn1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise
XNN2 nn1 qp nn2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise
XNN3 nn2 fp vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ gmid_nmos slow_cold l=0.13 gm/id 3, stack of three, 1 um per 6 um of switch to match the rise

* feedback delay, skewed for a fast rise of fp and fn
XNF1 qpb qp vss vss sg13_lv_nmos w={0.74u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPF1 qpb qp vdd vdd sg13_lv_pmos w={0.3u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, skewed
XNF2 fp qpb vss vss sg13_lv_nmos w={0.3u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, skewed
XPF2 fp qpb vdd vdd sg13_lv_pmos w={1.5u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into 2 wn of stack and hold
XNG1 qnb qn vss vss sg13_lv_nmos w={0.74u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2
XPG1 qnb qn vdd vdd sg13_lv_pmos w={0.3u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, skewed
XNG2 fn qnb vss vss sg13_lv_nmos w={0.3u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, skewed
XPG2 fn qnb vdd vdd sg13_lv_pmos w={1.5u*buffer} l=0.13u ng=1 $ delay_inverter slow_cold fo2, into 2 wn of stack and hold

* estimated wire to the switch gates, about 10 um
Cwp qp vss 2f
Cwn qn vss 2f
.ends latch

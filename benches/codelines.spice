* code to cell lines for the DC and held-code benches
.subckt codelines code vhigh line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19
Bm1 s0 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 0.5)
Bm2 s1 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 1.5)
Bm3 s2 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 2.5)
Bm4 s3 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 3.5)
Bm5 s4 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 4.5)
Bm6 s5 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 5.5)
Bm7 s6 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 6.5)
Bm8 s7 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 7.5)
Bm9 s8 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 8.5)
Bm10 s9 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 9.5)
Bm11 s10 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 10.5)
Bm12 s11 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 11.5)
Bm13 s12 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 12.5)
Bm14 s13 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 13.5)
Bm15 s14 0 v = v(vhigh) * (floor((v(code) + 0.01) / 16) > 14.5)
Bi1 s15 0 v = v(vhigh) * (floor((v(code) + 0.01) / 4) - 4 * floor((v(code) + 0.01) / 16) > 0.5)
Bi2 s16 0 v = v(vhigh) * (floor((v(code) + 0.01) / 4) - 4 * floor((v(code) + 0.01) / 16) > 1.5)
Bi3 s17 0 v = v(vhigh) * (floor((v(code) + 0.01) / 4) - 4 * floor((v(code) + 0.01) / 16) > 2.5)
Bb1 s18 0 v = v(vhigh) * (floor((v(code) + 0.01) / 2) - 2 * floor((v(code) + 0.01) / 4))
Bb0 s19 0 v = v(vhigh) * (floor(v(code) + 0.01) - 2 * floor((v(code) + 0.01) / 2))

* buffer output impedance
R0 s0 line0 1k
R1 s1 line1 1k
R2 s2 line2 1k
R3 s3 line3 1k
R4 s4 line4 1k
R5 s5 line5 1k
R6 s6 line6 1k
R7 s7 line7 1k
R8 s8 line8 1k
R9 s9 line9 1k
R10 s10 line10 1k
R11 s11 line11 1k
R12 s12 line12 1k
R13 s13 line13 1k
R14 s14 line14 1k
R15 s15 line15 1k
R16 s16 line16 1k
R17 s17 line17 1k
R18 s18 line18 1k
R19 s19 line19 1k
.ends codelines

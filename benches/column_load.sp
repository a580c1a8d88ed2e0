.subckt column_load near far vss
r1 near c1 100
c1 c1 vss 5p
r2 c1 c2 100
c2 c2 vss 5p
r3 c2 c3 100
c3 c3 vss 5p
r4 c3 c4 100
c4 c4 vss 5p
r5 c4 c5 100
c5 c5 vss 5p
r6 c5 c6 100
c6 c6 vss 5p
r7 c6 c7 100
c7 c7 vss 5p
r8 c7 c8 100
c8 c8 vss 5p
r9 c8 c9 100
c9 c9 vss 5p
r10 c9 c10 100
c10 c10 vss 5p
r11 c10 c11 100
c11 c11 vss 5p
r12 c11 c12 100
c12 c12 vss 5p
r13 c12 c13 100
c13 c13 vss 5p
r14 c13 c14 100
c14 c14 vss 5p
r15 c14 c15 100
c15 c15 vss 5p
r16 c15 c16 100
c16 c16 vss 5p
r17 c16 c17 100
c17 c17 vss 5p
r18 c17 c18 100
c18 c18 vss 5p
r19 c18 c19 100
c19 c19 vss 5p
r20 c19 far 100
c20 far vss 5p
.ends

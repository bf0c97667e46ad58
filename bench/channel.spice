* ------------------------------------------------------------------------------
* channel.spice            Coupled DQ channel and DQS pair model
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* coupled cell, three lines
* ------------------------------------------------------------------------------
* One 30 ps slice of three coupled lines. Skin effect is three parallel R-L
* branches in series, fitted to sqrt(f) from 100 MHz to 4 GHz (corners 150 MHz,
* 800 MHz, 4 GHz). Dielectric loss is two series R-C shunt branches fitted to
* a conductance rising with f (corners 300 MHz, 3 GHz). rs and gd are the
* added resistance and conductance at 1 GHz.

.subckt coupled_cell a1 av a2 b1 bv b2
+ ls=1.5n cs=0.6p kl=0.018 cm=0.008p rdc=0.01 rs=1 gd=1m

.param rs1 = {0.695*rs}             rs2 = {0.251*rs}             rs3 = {2.323*rs}
.param ls1 = {rs1/(6.2832*150e6)}   ls2 = {rs2/(6.2832*800e6)}   ls3 = {rs3/(6.2832*4e9)}
.param rd1 = {1/(0.571*gd)}         rd2 = {1/(4.733*gd)}
.param cd1 = {1/(6.2832*300e6*rd1)} cd2 = {1/(6.2832*3e9*rd2)}

* aggressor 1
R1dc  a1   s1a  {rdc}
L1    s1a  s1b  {ls}
R1s1  s1b  s1c  {rs1}
L1s1  s1b  s1c  {ls1}
R1s2  s1c  s1d  {rs2}
L1s2  s1c  s1d  {ls2}
R1s3  s1d  b1   {rs3}
L1s3  s1d  b1   {ls3}
C1    b1   0    {cs-cm}
R1d1  b1   d1a  {rd1}
C1d1  d1a  0    {cd1}
R1d2  b1   d1b  {rd2}
C1d2  d1b  0    {cd2}

* victim
Rvdc  av   sva  {rdc}
Lv    sva  svb  {ls}
Rvs1  svb  svc  {rs1}
Lvs1  svb  svc  {ls1}
Rvs2  svc  svd  {rs2}
Lvs2  svc  svd  {ls2}
Rvs3  svd  bv   {rs3}
Lvs3  svd  bv   {ls3}
Cv    bv   0    {cs-2*cm}
Rvd1  bv   dva  {rd1}
Cvd1  dva  0    {cd1}
Rvd2  bv   dvb  {rd2}
Cvd2  dvb  0    {cd2}

* aggressor 2
R2dc  a2   s2a  {rdc}
L2    s2a  s2b  {ls}
R2s1  s2b  s2c  {rs1}
L2s1  s2b  s2c  {ls1}
R2s2  s2c  s2d  {rs2}
L2s2  s2c  s2d  {ls2}
R2s3  s2d  b2   {rs3}
L2s3  s2d  b2   {ls3}
C2    b2   0    {cs-cm}
R2d1  b2   d2a  {rd1}
C2d1  d2a  0    {cd1}
R2d2  b2   d2b  {rd2}
C2d2  d2b  0    {cd2}

* coupling
K1v   L1   Lv   {kl}
Kv2   Lv   L2   {kl}
K12   L1   L2   {kl*kl}
C1v   b1   bv   {cm}
Cv2   bv   b2   {cm}
.ends coupled_cell

* ------------------------------------------------------------------------------
* DIMM connector pins
* ------------------------------------------------------------------------------

.subckt connector a1 av a2 b1 bv b2 lp=1n kl=0.08 cp=0.6p cm=0.02p
L1    a1   b1   {lp}
Lv    av   bv   {lp}
L2    a2   b2   {lp}
K1v   L1   Lv   {kl}
Kv2   Lv   L2   {kl}
K12   L1   L2   {kl*kl}
C1    b1   0    {cp}
Cv    bv   0    {cp}
C2    b2   0    {cp}
C1v   b1   bv   {cm}
Cv2   bv   b2   {cm}
.ends connector

* ------------------------------------------------------------------------------
* cell types
* ------------------------------------------------------------------------------
* Every cell is 30 ps long, a tenth of a wavelength at 3.3 GHz. The package is
* 45 ohm, the DIMM trace 40 ohm, the board trace and the stub 50 ohm.

.subckt package_cell a1 av a2 b1 bv b2
Xcell  a1 av a2 b1 bv b2  coupled_cell ls=1.35n cs=0.6667p kl=0.02  cm=0.008p rdc=0.02 rs=0.3   gd=0.2m
.ends package_cell

.subckt dimm_cell a1 av a2 b1 bv b2
Xcell  a1 av a2 b1 bv b2  coupled_cell ls=1.2n  cs=0.75p   kl=0.018 cm=0.008p rdc=0.01 rs=1.045 gd=1m
.ends dimm_cell

.subckt board_cell a1 av a2 b1 bv b2
Xcell  a1 av a2 b1 bv b2  coupled_cell ls=1.5n  cs=0.6p    kl=0.018 cm=0.008p rdc=0.01 rs=1.045 gd=1m
.ends board_cell

.subckt stub_cell a1 av a2 b1 bv b2
Xcell  a1 av a2 b1 bv b2  coupled_cell ls=1.5n  cs=0.6p    kl=0.018 cm=0.008p rdc=0.01 rs=0.5   gd=0.5m
.ends stub_cell

* ------------------------------------------------------------------------------
* DQ channel, DRAM end to controller end
* ------------------------------------------------------------------------------
* The first package cell is preceded by half a cell of capacitance, so the
* ladder is symmetric and no port faces a bare series inductor. A bare
* inductor against the driver's pad and ESD diodes stalls KLU transients.

.subckt channel dram_a1 dram_v dram_a2 ctrl_a1 ctrl_v ctrl_a2

* DRAM package
Chalf1   dram_a1  0  0.3333p
Chalfv   dram_v   0  0.3333p
Chalf2   dram_a2  0  0.3333p
Xp1    dram_a1 dram_v dram_a2 p1a p1v p1b              package_cell
Xp2    p1a p1v p1b            pa pv pb                 package_cell

* DIMM trace
Xd1    pa pv pb               d1a d1v d1b              dimm_cell
Xd2    d1a d1v d1b            d2a d2v d2b              dimm_cell
Xd3    d2a d2v d2b            d3a d3v d3b              dimm_cell
Xd4    d3a d3v d3b            d4a d4v d4b              dimm_cell
Xd5    d4a d4v d4b            d5a d5v d5b              dimm_cell
Xd6    d5a d5v d5b            d6a d6v d6b              dimm_cell
Xd7    d6a d6v d6b            d7a d7v d7b              dimm_cell
Xd8    d7a d7v d7b            d8a d8v d8b              dimm_cell
Xd9    d8a d8v d8b            d9a d9v d9b              dimm_cell
Xd10   d9a d9v d9b            d10a d10v d10b           dimm_cell
Xd11   d10a d10v d10b         d11a d11v d11b           dimm_cell
Xd12   d11a d11v d11b         d12a d12v d12b           dimm_cell
Xd13   d12a d12v d12b         d13a d13v d13b           dimm_cell
Xd14   d13a d13v d13b         d14a d14v d14b           dimm_cell
Xd15   d14a d14v d14b         d15a d15v d15b           dimm_cell
Xd16   d15a d15v d15b         d16a d16v d16b           dimm_cell
Xd17   d16a d16v d16b         d17a d17v d17b           dimm_cell
Xd18   d17a d17v d17b         d18a d18v d18b           dimm_cell
Xd19   d18a d18v d18b         d19a d19v d19b           dimm_cell
Xd20   d19a d19v d19b         d20a d20v d20b           dimm_cell
Xd21   d20a d20v d20b         d21a d21v d21b           dimm_cell
Xd22   d21a d21v d21b         da dv db                 dimm_cell

* DIMM connector and its via stub, open at the far end (quarter wave near 1.7 GHz)
Xc     da dv db               ca cv cb                 connector lp=1n kl=0.08 cp=0.6p cm=0.02p
Xs1    ca cv cb               s1a s1v s1b              stub_cell
Xs2    s1a s1v s1b            s2a s2v s2b              stub_cell
Xs3    s2a s2v s2b            s3a s3v s3b              stub_cell
Xs4    s3a s3v s3b            sa sv sb                 stub_cell

* board trace
Xb1    ca cv cb               b1a b1v b1b              board_cell
Xb2    b1a b1v b1b            b2a b2v b2b              board_cell
Xb3    b2a b2v b2b            b3a b3v b3b              board_cell
Xb4    b3a b3v b3b            b4a b4v b4b              board_cell
Xb5    b4a b4v b4b            b5a b5v b5b              board_cell
Xb6    b5a b5v b5b            b6a b6v b6b              board_cell
Xb7    b6a b6v b6b            b7a b7v b7b              board_cell
Xb8    b7a b7v b7b            b8a b8v b8b              board_cell
Xb9    b8a b8v b8b            b9a b9v b9b              board_cell
Xb10   b9a b9v b9b            b10a b10v b10b           board_cell
Xb11   b10a b10v b10b         b11a b11v b11b           board_cell
Xb12   b11a b11v b11b         b12a b12v b12b           board_cell
Xb13   b12a b12v b12b         b13a b13v b13b           board_cell
Xb14   b13a b13v b13b         b14a b14v b14b           board_cell
Xb15   b14a b14v b14b         b15a b15v b15b           board_cell
Xb16   b15a b15v b15b         ba bv bb                 board_cell

* controller package
Xq1    ba bv bb               q1a q1v q1b              package_cell
Xq2    q1a q1v q1b            ctrl_a1 ctrl_v ctrl_a2   package_cell
.ends channel

* ------------------------------------------------------------------------------
* DQS pair
* ------------------------------------------------------------------------------
* DQS_t and DQS_c take the two outer lines so both see the same neighbour. The
* quiet middle line is held by the driver and ODT impedances of a parked DQ.

.subckt channel_dqs dram_t dram_c ctrl_t ctrl_c
Xline  dram_t quiet_dram dram_c ctrl_t quiet_ctrl ctrl_c channel
Rdram  quiet_dram 0 34
Rctrl  quiet_ctrl 0 48
.ends channel_dqs

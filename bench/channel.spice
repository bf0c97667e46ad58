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
+ ls=1.5n cs=0.6p kl=0.1 cm=0.04p rdc=0.03 rs=1 gd=1m

.param rs1 = {0.695*rs}           rs2 = {0.251*rs}           rs3 = {2.323*rs}
.param ls1 = {rs1/(6.2832*150e6)} ls2 = {rs2/(6.2832*800e6)} ls3 = {rs3/(6.2832*4e9)}
.param rd1 = {1/(0.571*gd)}       rd2 = {1/(4.733*gd)}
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

.subckt connector a1 av a2 b1 bv b2 lp=1n kl=0.3 cp=0.3p
L1    a1   b1   {lp}
Lv    av   bv   {lp}
L2    a2   b2   {lp}
K1v   L1   Lv   {kl}
Kv2   Lv   L2   {kl}
K12   L1   L2   {kl*kl}
C1    b1   0    {cp}
Cv    bv   0    {cp}
C2    b2   0    {cp}
.ends connector

* ------------------------------------------------------------------------------
* DQ channel, DRAM end to controller end
* ------------------------------------------------------------------------------

.subckt channel dram_a1 dram_v dram_a2 ctrl_a1 ctrl_v ctrl_a2

* DRAM package, 45 ohm
Xp1   dram_a1 dram_v dram_a2 p1a p1v p1b coupled_cell ls=1.35n cs=0.667p kl=0.08 cm=0.03p rdc=0.05 rs=0.3 gd=0.2m
Xp2   p1a p1v p1b p2a p2v p2b             coupled_cell ls=1.35n cs=0.667p kl=0.08 cm=0.03p rdc=0.05 rs=0.3 gd=0.2m

* DIMM trace, 40 ohm
Xd1   p2a p2v p2b d1a d1v d1b             coupled_cell ls=1.2n cs=0.75p kl=0.1 cm=0.05p rdc=0.03 rs=1 gd=1m
Xd2   d1a d1v d1b d2a d2v d2b             coupled_cell ls=1.2n cs=0.75p kl=0.1 cm=0.05p rdc=0.03 rs=1 gd=1m
Xd3   d2a d2v d2b d3a d3v d3b             coupled_cell ls=1.2n cs=0.75p kl=0.1 cm=0.05p rdc=0.03 rs=1 gd=1m
Xd4   d3a d3v d3b d4a d4v d4b             coupled_cell ls=1.2n cs=0.75p kl=0.1 cm=0.05p rdc=0.03 rs=1 gd=1m

* connector and via stub
Xc    d4a d4v d4b ca cv cb                connector
Xs1   ca cv cb s1a s1v s1b                coupled_cell ls=1.5n cs=0.6p kl=0.1 cm=0.04p rdc=0.03 rs=0.5 gd=0.5m
Xs2   s1a s1v s1b s2a s2v s2b             coupled_cell ls=1.5n cs=0.6p kl=0.1 cm=0.04p rdc=0.03 rs=0.5 gd=0.5m
Xs3   s2a s2v s2b s3a s3v s3b             coupled_cell ls=1.5n cs=0.6p kl=0.1 cm=0.04p rdc=0.03 rs=0.5 gd=0.5m

* board trace, 50 ohm
Xb1   ca cv cb b1a b1v b1b                coupled_cell
Xb2   b1a b1v b1b b2a b2v b2b             coupled_cell
Xb3   b2a b2v b2b b3a b3v b3b             coupled_cell
Xb4   b3a b3v b3b b4a b4v b4b             coupled_cell
Xb5   b4a b4v b4b b5a b5v b5b             coupled_cell
Xb6   b5a b5v b5b b6a b6v b6b             coupled_cell
Xb7   b6a b6v b6b b7a b7v b7b             coupled_cell
Xb8   b7a b7v b7b b8a b8v b8b             coupled_cell
Xb9   b8a b8v b8b b9a b9v b9b             coupled_cell
Xb10  b9a b9v b9b b10a b10v b10b          coupled_cell
Xb11  b10a b10v b10b b11a b11v b11b       coupled_cell
Xb12  b11a b11v b11b b12a b12v b12b       coupled_cell
Xb13  b12a b12v b12b b13a b13v b13b       coupled_cell
Xb14  b13a b13v b13b b14a b14v b14b       coupled_cell
Xb15  b14a b14v b14b b15a b15v b15b       coupled_cell
Xb16  b15a b15v b15b b16a b16v b16b       coupled_cell
Xb17  b16a b16v b16b b17a b17v b17b       coupled_cell
Xb18  b17a b17v b17b b18a b18v b18b       coupled_cell
Xb19  b18a b18v b18b b19a b19v b19b       coupled_cell
Xb20  b19a b19v b19b b20a b20v b20b       coupled_cell
Xb21  b20a b20v b20b b21a b21v b21b       coupled_cell
Xb22  b21a b21v b21b b22a b22v b22b       coupled_cell
Xb23  b22a b22v b22b b23a b23v b23b       coupled_cell
Xb24  b23a b23v b23b b24a b24v b24b       coupled_cell
Xb25  b24a b24v b24b b25a b25v b25b       coupled_cell
Xb26  b25a b25v b25b b26a b26v b26b       coupled_cell
Xb27  b26a b26v b26b b27a b27v b27b       coupled_cell
Xb28  b27a b27v b27b b28a b28v b28b       coupled_cell
Xb29  b28a b28v b28b b29a b29v b29b       coupled_cell
Xb30  b29a b29v b29b b30a b30v b30b       coupled_cell

* controller package, 45 ohm
Xq1   b30a b30v b30b q1a q1v q1b          coupled_cell ls=1.35n cs=0.667p kl=0.08 cm=0.03p rdc=0.05 rs=0.3 gd=0.2m
Xq2   q1a q1v q1b ctrl_a1 ctrl_v ctrl_a2  coupled_cell ls=1.35n cs=0.667p kl=0.08 cm=0.03p rdc=0.05 rs=0.3 gd=0.2m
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

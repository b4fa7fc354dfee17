# Fine bank: floating plate, bias paths and a holder artifact

**Floating plate.** The first fine unit left the m3 plate of its vpp capacitors on a node of
its own. A node with only capacitors on it has no DC path, the operating point was singular,
and tank_ac fell back to a transient operating point that did not finish. The m3 plate now goes
to vss, and C0 is the finger capacitance alone, because the m3 coupling moves by 0.45 to 1.6
times with the cap corner.

**Bias paths.** A stand-in bank with 1 Mohm from every switched node to vbank, connected in both
states, stepped 0.7 to 14 ppm, because each unit that turned on pulled vbank down and moved the
junctions of the units still off. Each side now has a PMOS holder whose gate is the unit's
code, so it is off while the unit is on. On a bank bench at typical with vbank from the bias
cell, vbank held at 0.777 V within 1 uV over codes 0 to 128.

**Holder artifact.** With 0.42/0.5 holders the bank stepped 2.06 to 2.12 ppm at mid coarse code
except at three code pairs (103/104, 106/107, 113/114), where a step of about 4 ppm was
followed by one near zero or below. The holder's drain and source sit at nearly the same
voltage in the off state, and its model capacitance jumps with the sign of that tiny V_DS,
which the solver sets at the pA level. Forcing plus or minus 5 pA into the inner node on the
unit bench moved the unit's capacitance by the same amount. The holders are now 0.42/0.15,
which removed the jump on the unit bench at the cost of about 0.6 uS of extra loss per off unit
at fast_hot.

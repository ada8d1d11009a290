* Off-chip bench models: port balun, source chokes, mixer input

* ideal balun
* A 1:1 transformer from the single-ended port p to the floating pair a, b. The secondary has no
* ground, so the chokes set the common mode, as on the board.
.subckt balun p a b
Esecondary a x p 0 1
Vsense x b 0
Fprimary 0 p Vsense 1
.ends balun

* source choke, Q = 15 at 0.8 and 1.8 GHz
* The series loss is bypassed at DC by 1 uH, so the pair's current sees only the 1 ohm DC
* resistance, as it would in a real chip inductor. Both losses are noisy. 60 nH is the design's
* choice: 300 ohm or more across the band against the 50 ohm half-circuit port, and it cancels
* part of the source capacitance at the bottom of the band, which lna_cg counts on for its CP.
.param choke_l=60n
.subckt choke a b l={choke_l}
.param w1=5.026548e9 w2=11.309734e9
Lchoke a n1 {l}
Rseries n1 b {w1*w2*l/(15*(w1+w2))}
Lbypass n1 n2 1u
Rdc n2 b 1
Rparallel a b {15*l*(w1+w2)}
.ends choke

* mixer input
* Its 4 kohm is noiseless, because that noise belongs to the mixer.
.subckt mixer in vss
Ccouple in m 100p
Rmixer m vss 4k noisy=0
Cinput in vss 100f
.ends mixer

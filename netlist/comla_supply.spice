* Comla supply path

* One supply's way from its regulator to the amplifier's pin: a bond wire
* and the pad. 1 nH is a bond wire of about 1 mm, the longest that the pad
* ring allows, and the stability runs use it because the supply resonance is
* lowest and sharpest there. The wire's resistance is taken at a few GHz,
* where that resonance lies.
.subckt comla_supply source pin gnd l=1n r=0.1 cpad=60f
lwire source wire {l}
rwire wire pin {r}
cpad pin gnd {cpad}
.ends comla_supply

* af_filament: bench model of gate-oxide breakdown, placed beside each antifuse
* (F = antifuse gate, SL = antifuse source/drain) by the level above the bit.
* It is a bench model of the physics, not a circuit of the IP.
*
* Damage: the node dmg integrates 1/tBD(Vox) on a 1 pF capacitor (a current of
* C/tBD), Vox = V(F) - V(SL), tBD = tbd0 * 10^((vbd0 - Vox)/0.3) (tenfold per
* 0.3 V, 200 ns at 6.6 V). When dmg reaches 1 the state node lat switches from
* 0 (intact) to 1 (broken); a regenerative term (lat * 1e10 /s) makes the
* switch take about 0.1 ns once it has begun, as a filament forms. That term acts only
* while the oxide still holds more than 2 V, so the operating point of an intact fuse
* cannot settle on the latched state (dmg stays below 1 at rest).
* Broken: a junction-law diode (0.4 V at 10 uA and 27 C, n = 1, silicon's
* temperature law through the diode model's EG and XTI) in series with rfil.
* Intact: only the extra leakage ileak (saturating above 0.1 V), beside the
* tunnelling that the bit's own sg13_lv_nmos gives.
* Parameters: prog (1 = programmed at the start), rfil, ileak, tbd0, vbd0.
.subckt af_filament F SL prog=0 rfil=300 ileak=0 tbd0=200n vbd0=6.6
* damage integrator (normalised: 1 V = breakdown); 1e15 ohm only gives the node a DC path
Cdmg dmg 0 1p
Rdmg dmg 0 1e15
* (the exponent is bounded so that Newton steps far outside the range do not overflow)
Bdmg 0 dmg I = 1p * ( 1/({tbd0}) * exp(min(2.302585*(min(max(V(F,SL),0),12) - {vbd0})/0.3, 40)) + 1e10*V(lat)*0.5*(1 + tanh(min(max((V(F,SL) - 2)/0.1, -40), 40))) )
* latched state: 0 intact, 1 broken (prog = 1 starts broken)
Blat lat 0 V = 0.5*(1 + tanh(min(max(50*(V(dmg) + 1.5*{prog} - 1), -40), 40)))
* filament path: knee diode and rfil, always connected; while intact, a series source
* of 30 V holds the diode reverse-biased (picoamperes), and it falls to 0 V as lat goes to 1
Bblk F fa V = 30*(1 - V(lat))
Dknee fa fb dfil
Rfil fb SL {rfil}
* extra leakage of an intact fuse (read-0 case), saturating above about 0.1 V
Bleak F SL I = {ileak} * tanh(V(F,SL)/0.1) * (1 - V(lat))
.model dfil D (IS=1.9e-12 N=1 EG=1.11 XTI=3 RS=0)
.ends af_filament

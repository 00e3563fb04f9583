* af_filament: bench model of gate-oxide breakdown, placed beside each antifuse
* (F = antifuse gate, SL = antifuse source/drain) by the level above the bit.
* It is a bench model of the physics, not a circuit of the IP.
*
* Damage: the node dmg integrates 1/tBD(Vox) on a 1 nF capacitor (a current of
* C/tBD), Vox = V(F) - V(SL), tBD = tbd0 * 10^((vbd0 - Vox)/0.3) (tenfold per
* 0.3 V, 200 ns at 6.6 V).
* State: the node lat (0 intact, 1 broken) is a latch: it relaxes with a time
* constant of 150 ps towards 1 once dmg has reached 1 or once lat itself is past 0.5 (so it stays
* broken when the oxide voltage collapses), or when prog = 1; else towards 0.
* Broken: a junction-law diode (0.4 V at 10 uA and 27 C, n = 1, silicon's temperature
* law through the diode model's EG and XTI) in series with rfil. The filament forms
* over about 0.3 ns: a series source of 30 V (1 ohm inside) holds the diode reverse-
* biased (picoamperes) while intact and follows lat through a 1 kOhm / tform filter
* down to 0 V.
* Intact: only the extra leakage ileak (saturating above 0.1 V), beside the tunnelling
* that the bit's own sg13_lv_nmos gives.
* Every behavioural element is a current source (no voltage source, so the matrix keeps
* its diagonal), and every exponent is bounded so that Newton steps far outside the
* range do not overflow. Faster formation (0.1 ns) left the 16-row array with no
* convergent time step at reltol 1e-4 (docs/failures.md). The latch is bistable: runs start from 0 V (uic) or from an
* operating point found from 0 V, where lat = 0 for an intact fuse.
* Parameters: prog (1 = programmed at the start), rfil, ileak, tbd0, vbd0, tform.
.subckt af_filament F SL prog=0 rfil=300 ileak=0 tbd0=200n vbd0=6.6 tform=300f
* damage integrator (normalised: 1 V = breakdown); 1e12 ohm only gives the node a DC path
Cdmg dmg 0 1n
Rdmg dmg 0 1e12
Bdmg 0 dmg I = 1n/({tbd0}) * exp(min(2.302585*(min(max(V(F,SL),0),12) - {vbd0})/0.3, 40))
* latch: 1 mS into 150 fF (150 ps) towards the target
Clat lat 0 150f
Blat 0 lat I = 1m*( 1 - (1 - 0.5*(1 + tanh(min(max(50*(V(dmg) - 1), -40), 40))))
+ * (1 - 0.5*(1 + tanh(min(max(20*(V(lat) - 0.5), -40), 40)))) * (1 - {prog}) - V(lat) )
* filament path: knee diode and rfil, always connected, behind the blocking source
Rlf lat latf 1k
Clf latf 0 {tform}
Bblk F fa I = V(F) - V(fa) - 30*(1 - V(latf))
Dknee fa fb dfil
Rfil fb SL {rfil}
* extra leakage of an intact fuse (read-0 case), saturating above about 0.1 V
Bleak F SL I = {ileak} * tanh(V(F,SL)/0.1) * (1 - V(lat))
.model dfil D (IS=1.9e-12 N=1 EG=1.11 XTI=3 RS=0)
.ends af_filament

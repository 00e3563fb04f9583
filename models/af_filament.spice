.subckt af_filament F SL prog=0 rfil=300 ileak=0 tbd0=200n vbd0=6.6 tform=300f
* DAMAGE
* 1 V on dmg is breakdown: tBD = tbd0 * 10^((vbd0 - Vox)/0.3); exponents bounded so that
* Newton steps far outside the range do not overflow
Cdmg dmg 0 1n
Rdmg dmg 0 1e12
Bdmg 0 dmg I = 1n/({tbd0}) * exp(min(2.302585*(min(max(V(F,SL),0),12) - {vbd0})/0.3, 40))

* STATE
* lat relaxes in 150 ps towards 1 once dmg reaches 1 or lat is past 0.5, so a broken
* fuse stays broken when its oxide voltage collapses
Clat lat 0 150f
Blat 0 lat I = 1m*( 1 - (1 - 0.5*(1 + tanh(min(max(50*(V(dmg) - 1), -40), 40))))
+ * (1 - 0.5*(1 + tanh(min(max(20*(V(lat) - 0.5), -40), 40)))) * (1 - {prog}) - V(lat) )

* STEP GUARDS
* Shorten the step as dmg nears 1 and lat its regenerative snap at 0.4 to 0.5: a step
* that ran into the snap found no convergent point (PSP has no Newton limiting). The
* damage guard serves fast damage (16 ns at fs_hot), the cascade on lat slow damage
* (7 us), each term at a finer scale. Keep the two on their own nodes: summed, the
* damage term's volts set the truncation tolerance and hid the cascade. Neither node
* loads anything.
Bdmgguard dmgguard 0 V = exp(40*(min(V(dmg), 1.2) - 1))
Cdmgguard dmgguard 0 1n
Blatguard latguard 0 V = exp(40*(min(V(lat), 0.55) - 0.5)) + exp(120*(min(V(lat), 0.516667) - 0.5)) + exp(360*(min(V(lat), 0.505556) - 0.5))
+ + exp(1080*(min(V(lat), 0.501852) - 0.5)) + exp(3240*(min(V(lat), 0.500617) - 0.5)) + exp(9720*(min(V(lat), 0.500206) - 0.5))
+ + exp(29160*(min(V(lat), 0.500069) - 0.5)) + exp(87480*(min(V(lat), 0.500023) - 0.5)) + exp(262440*(min(V(lat), 0.500008) - 0.5))
Clatguard latguard 0 1n

* FILAMENT
* Scale the series conductance by the state, 1 pS intact to 1 S broken over tform: a knee
* diode held in reverse while intact leaked 170 nA into the fuse node at 125 C.
* Current sources only, so the matrix keeps its diagonal.
Rlf lat latf 1k
Clf latf 0 {tform}
Bblk F fa I = (V(F) - V(fa)) * exp(27.631*(min(max(V(latf), 0), 1) - 1))
Dknee fa fb dfil
Rfil fb SL {rfil}

* extra leakage of an intact fuse, saturating above 0.1 V
Bleak F SL I = {ileak} * tanh(V(F,SL)/0.1) * (1 - V(lat))

* knee 0.4 V at 10 uA and 27 C
.model dfil D (IS=1.9e-12 N=1 EG=1.11 XTI=3 RS=0)
.ends af_filament

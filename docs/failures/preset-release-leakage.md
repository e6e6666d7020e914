# preset: the released ladder leaked into cp and loaded it

**What failed.** Released (all presets low), `analog/vctrl_preset.sp` let 313 to 387 nA flow into cp at ff,
125 C and put 228 fF on cp (10 fF of it the wire estimate); 10.3 to 12.3 nA at ss, 125 C
(`build/venv/bin/python benches/pump/preset_release.py ff --temp 125` and `ss --temp 125` on the earlier cell, schematic).
Into the loop filter that is about 90 ps of static phase error at ff, 125 C, and the 228 fF were not in the
filter's design.

**Cause.** cp was held through three transmission gates of 40 um NMOS and 80 um PMOS at minimum length,
sized so that their on-resistance plus the ladder's (under 520 ohm) met the hold limit of 30 mV at 57.6 uA.
Released, their drains (360 um of minimum-length device on cp) leak into a ladder that floats behind its
own off power switches (120 um and 60 um, minimum length), and their junctions and overlaps load cp.

**Fix.** The hold no longer comes from a low switch resistance. A two-stage amplifier senses cp through its
own minimum-size gate (no current flows in it) and drives cp through one small gate (NMOS 3/0.15, PMOS
8/0.15 um), so that gate's resistance sits inside the loop; the ladder (120 kohm) drives only the
amplifier's input. Released, ho (the amplifier side of the drive gate) floats between the off output
stage devices, so the drive gate passes only their leakage difference. A first cut with an LVT output PMOS
and no header switch leaked 142 nA into cp at ff, 125 C (the LVT device leaked about 3 uA and pulled ho to
vdd); a regular PMOS header switch in series fixed it. A first cut with a regular PMOS first-stage mirror
left the input pair in triode at the top tap (the regular pfet_01v8 needs |Vgs| about 1.1 to 1.3 V at this
current); the mirror is LVT. Now, released: at most 0.29 nA at ff, 125 C, 0.015 nA at ss, 125 C, 0.0014 nA
at ff and ss at -40 C, 16 to 17 fF on cp (10 fF of it the wire estimate); held: cp moves 2.1 to 4.3 mV for
+-57.6 uA (was 9.7 to 24 mV) and the block draws 134 to 201 uA while a preset is on (was 2.1 to 3.4 mA)
(`build/venv/bin/python benches/pump/preset_release.py C --temp T`, `build/venv/bin/python benches/pump/run_pump.py preset --corner C`,
schematic).

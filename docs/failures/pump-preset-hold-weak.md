# pump: preset switches too weak to hold cp against the full pump current

**What failed.** The first `analog/vctrl_preset.sp` (ladder of 12 x 110 ohm, transmission gates of
NMOS 20 um / PMOS 40 um) let 4 x 14.4 uA move cp by 27, 40 and 49 mV at the three presets
(`build/venv/bin/python benches/pump/run_pump.py preset --corner tt`, schematic); the limit set for it is 30 mV.

**Cause.** The ladder's Thevenin resistance (about 300 ohm) plus the gates' on-resistance (the
PMOS has little overdrive at 1.05 V with its well at vdd, the NMOS little at 1.05 V) gave 460 to
820 ohm.

**Fix.** Ladder halved to 5:1:1:5 units of 55 ohm (parallel res_high_po_5p73 devices), gates
doubled (NMOS 40 um, PMOS 80 um), ladder power switches widened and the top resistor shortened to
centre the taps. Worst shift is now 24 mV (ss), at the cost of 2.1 to 3.3 mA from vdd while a
preset is on (none when released).

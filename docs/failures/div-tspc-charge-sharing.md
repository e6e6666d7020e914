# div23: charge sharing in the TSPC first stage

- What failed: mmd set to ratio 9 divided by 7 (tt, 1.25 GHz, schematic; a first
  ngspice deck of mmd + phase_sel in build/div). Cell 2's fout showed a full-swing
  pulse of about 150 ps after some fin rising edges, which clocked cell 3 once too often.
- Cause: in the first stage of each TSPC flop the clocked pMOS sat at the supply
  side, with the data pMOS between it and the stage output. While fin was high, the
  node between them (charged to vdd during fin low) shared its charge with the
  output when a data pMOS turned on (qb falling); the output rose to about 0.8 V,
  the second stage half-discharged and the flop flipped back.
- Fix: the clocked pMOS now sits next to the stage output in every TSPC flop
  (div23 and phase_sel), so no charged internal node can reach the output while the
  clock is high. The second-stage nMOS were widened to 1.26 um and the third-stage
  stack reordered (data nMOS at the output) to shorten the output dip at the
  clock edge. After the change `run_div.py ratios --corner tt` gives every ratio 4..15.

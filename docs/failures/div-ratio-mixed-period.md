# mmd: ratio bits read over several edges (mixed period) and range extension phase

- What failed (behavioural model of the cell equations, q' = NOR(q, m AND p),
  m' = modin AND q, run on every pair of ratios 4..15): the bare modulus chain reads
  cell 1's p at the 2nd ck edge after div rises, cells 2 and 3 up to the 5th edge,
  and r3 (through modin2 = modout3 OR NOT r3) at several edges, so a ratio change at
  the pins during a period gives one period that is neither the old nor the new
  ratio (for example 15 -> 4 changed 8 edges after div rises gave 11).
- Second failure in the same model: after ratios 4..7, where cell 3 is not in the
  count, the first period of 8..15 came out as 4 + (ratio mod 4) in 16 of the 144
  ratio pairs, because the free-running cell 3 came back with an arbitrary phase.
- Fix: mmd latches ratio0..3 in kit flops on the rising edge of div (the chain then
  sees every bit change between the 1st and 2nd ck edge of a period, before its first
  read), and the kit clock gate dlclkp_1 stops cell 3's clock while r3 = 0 so that it
  resumes in step. The model then gives 0 errors in 3000 random ratios and in all
  pairs once the divider has run in 8..15 after power-up.

"""ustapll: the shared measurement and design code of the fractional-N clock synthesizer's benches.

Installed into build/venv by ``make setup`` (from this tree, in place) and imported as ``from ustapll import ...``;
the bench drivers under benches/ stay beside their decks and import what they share from here.

The bench's environment and measurement
    ``benchenv`` (signoff's environment variables, BenchError), ``corner_header`` (the kit's corner sections for a
    block bench run outside signoff), ``ngpipe`` (one ngspice process in pipe mode, steered command by command),
    ``wave`` (the one reader of ngspice's wrdata files, and edges), ``blockmeas`` (the block benches' figures),
    ``bypassmeas`` (the V2I filter bypass), ``loopmeas`` (the closed transistor loop), ``flowreport`` (the
    OpenROAD flow's reports).
The blocks at one corner
    ``curves`` (the VCO's frequency and duty cycle at (band, kvco, vctrl) points), ``measure`` (the model's
    parameters measured from the blocks, its decks in benches/model/), ``paramfile`` (the parameter file),
    ``resnoise`` (resistor noise from ngspice's .noise).
The loop
    ``linloop`` (the one linear loop), ``loop_filter`` (the filter's sizing), ``phase_step`` (the linear loop after
    a phase step), ``startpoint`` (the start rules: band pick, control voltage, trim code, initial state),
    ``rnm`` (the real-number model in Verilator), ``modelfig`` (the model bench's figures), ``noisebudget`` (the
    jitter budget).
"""

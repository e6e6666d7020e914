"""ustapll: Python measurement code of the fractional-N clock synthesizer.

``ustapll.wave`` reads ngspice ``wrdata`` waveform files and finds edges in them; ``ustapll.loopmeas``
measures the closed transistor loop from such a file (phase error, lock, settling, reference spur, power).
"""

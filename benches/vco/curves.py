import sys, ustapll.curves; sys.modules[__name__] = ustapll.curves  # the VCO points moved to python/ustapll/curves.py

import sys, ustapll.measure; sys.modules[__name__] = ustapll.measure  # moved to python/ustapll/measure.py

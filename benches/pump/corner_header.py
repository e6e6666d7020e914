import sys, ustapll.corner_header; sys.modules[__name__] = ustapll.corner_header  # moved to python/ustapll/corner_header.py

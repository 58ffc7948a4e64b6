# ==============================================================================================================
# maaedgepredictclock: the benches' Python package: the raw-file reader, the measurements, the closed-loop,
# block, model and command benches, the plots
# ==============================================================================================================
"""The benches and their figures of the edge-prediction ADPLL. The modules and what each bench reads are in the
README's section 5 (5.1: the benches and the raw files; 5.2: the loop bench's parts).
"""

__version__ = "0.1.0"

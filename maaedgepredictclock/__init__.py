"""maaedgepredictclock: measurements and raw-file reading for the edge-prediction ADPLL's benches.

Modules:
    rawfile  -- read_raw(), read_raw_plots(): ngspice raw files (binary and ascii) as numpy arrays.
    measure  -- crossings(), frequency(), ppm_error(), count_errors(), sign_errors(),
                average_power(), sample(), word_from_bits().
"""

__version__ = "0.1.0"

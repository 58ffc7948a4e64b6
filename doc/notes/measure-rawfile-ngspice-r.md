# measure: two faults of ngspice 45's `-r` raw files that the reader met

Found while making the reader's test files (tests/cases/make_rc_cases.sh, RC deck, one thread).

## 1. The AC scale came back complex
- Failure: `read_raw_plots` on the file from `ngspice -b -r` with an `.ac` gave `frequency` as complex,
  with an imaginary part of 4.7e-310 in every point. The `.control` `write` files had an exact zero there.
- Cause: in a `-r` file ngspice writes the frequency scale of a complex plot as two doubles but
  leaves the imaginary one unset.
- Fix: the reader takes the real part of the scale (the first vector) of every complex plot, and
  checks every vector for NaN and infinity after that. Test: `test_ngspice_two_plots_last_is_returned`.

## 2. `-r` with `.options interp` writes a header that disagrees with its data
- Failure: the same deck with `.options interp` gave a transient plot whose header says
  `No. Points: 26` (the resampled count) while the file holds 69 rows (its time steps, many of
  them written twice), so a reader that trusts the header returns the wrong rows, or reads the rest as
  the next plot.
- Cause: ngspice 45 counts the interpolated points in the header but writes the raw rows.
- Fix: the reader refuses such a file: bytes left after a plot's declared points that do not begin
  a new header raise `ValueError(... do not begin a new plot ...)`. Benches should not combine
  `-r` with `.options interp` (a `.control` `write` after `tran` with interp is consistent: 26 rows,
  26 in the header). Test: `test_ngspice_interp_point_count_is_refused` on
  tests/cases/rc_two_interp.ngraw.

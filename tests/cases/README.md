# tests/cases

Inputs written for this project's tests.

- wrdata/: small ngspice `wrdata` files, one good and one for each way a
  bench output can be malformed (empty, no header, a short row, a garbled
  field, NaN, time running backwards). test_waveform.py reads them.

# Waveform file refused for repeated time points

The front-end step of the lane run wrote its slicer-input waveform with
`wrdata` at nine significant digits. Near a sharp edge ngspice took steps of a
few attoseconds, which printed as equal times, and the waveform reader refused
the file because time must increase strictly. The lane run now sets `numdgt` to
14 before `wrdata`, so every accepted time point prints as a distinct time.

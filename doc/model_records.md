# Model records

These records are too long for CI and run on the real-number model (`model/`), with the
parameters that the model bench fits to the transistors at each corner (extracted ph_amp and
ph_sampler, the rest schematic). `make model-records` reruns them and rewrites the part below
the marker, failures included.

The spectrum is a coherent 4096-point record of a 0.3 V peak differential tone in bin 447 on a
0.6 V common mode, read at the end of the hold phase, with harmonics 2 to 9 in the THD. The trim
sweeps run the synthesisable search (`rtl/ph_trim.sv`, 64-sample wait) against the model and the
comparator model, from reset, for slice offsets from -17 to +16 LSB in 0.1 LSB steps. A residue
is the held output at the final code with `th` low, plus the comparator offset, which is what the
search nulls. The table counts the offsets inside the reach (-16 to +15 LSB). The decision noise
stands for the slice's sampled noise, estimated at 0.77 mV rms input-referred at tt from
`.noise`. The comparator's own decision noise was not characterised and is not in it.

"""achbpdsm measurement code: spectra, resonances and the ngspice runner used by the benches."""

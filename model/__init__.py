"""ashbang's loop model, its fits and the measurements on simulated waveforms."""

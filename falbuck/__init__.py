"""Python side of the falbuck regulator: production trim, bench drivers and waveform measurements."""

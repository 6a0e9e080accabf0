"""hoypix benches and measurements."""

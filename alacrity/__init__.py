"""AlacrityRail design scripts: device tables, loop model and measurements."""

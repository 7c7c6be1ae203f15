"""grainclk: measurement code and the phase-domain model of the clock generator."""

"""reetia: a power-gated transimpedance amplifier for an analog in-memory-compute column, on IHP SG13G2.

The Python package holds the project's measurement code (reetia.measure: 0.1% settling of a waveform that
ngspice wrote), which the benches' post scripts run and import.
"""

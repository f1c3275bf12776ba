# ============================================================================
# __init__.py  waveform measurement for the pirogue-rect benches
# ============================================================================

class MeasurementError(Exception):
    """A waveform that cannot give a trustworthy figure."""

# ------------------------------------------------------------------
# __init__.py : figures from the domira testbench outputs
# ------------------------------------------------------------------


class MeasurementError(Exception):
    """An input that cannot give a valid figure."""

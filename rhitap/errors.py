# ----------------------------------------------------------------------------
# errors.py -- measurement error of the Rhitap scripts
# ----------------------------------------------------------------------------


class MeasurementError(Exception):
    pass

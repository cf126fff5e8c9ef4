class ScordError(Exception):
    pass


class TableError(ScordError):
    pass


class MeasurementError(ScordError):
    pass


class TrimError(ScordError):
    pass

from .measure import (
    MeasureError,
    bursts,
    crossings,
    largest_spur,
    limit_cycle,
    mean,
    peak_to_peak,
    period,
    settle_time,
    spectrum,
    worst,
)
from .raw import Raw, RawFileError, read_raw, read_raw_plots

# ============================================================================
# waveform.py   Reader for ngspice wrdata tables
# ============================================================================

from pathlib import Path

import numpy


class WaveformError(Exception):
    pass


class Waveforms:
    """Columns of one transient run, by the names in the table's header."""

    def __init__(self, time, columns, source="waveforms"):
        self.time = numpy.asarray(time, dtype=float)
        self.columns = {name: numpy.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source
        if self.time.size < 2:
            raise WaveformError(f"{source}: fewer than two time points")
        if numpy.any(numpy.diff(self.time) < 0):
            raise WaveformError(f"{source}: time runs backwards")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveformError(f"{source}: column {name} has {values.size} points, time has {self.time.size}")
            if not numpy.all(numpy.isfinite(values)):
                raise WaveformError(f"{source}: column {name} holds a value that is not a number")

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"{self.source}: no column {name!r} (has {', '.join(sorted(self.columns))})") from None

    def __contains__(self, name):
        return name in self.columns

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise WaveformError(f"{self.source}: missing column {missing[0]!r}")

    @property
    def stop(self):
        return float(self.time[-1])


def read(path, scale="time"):
    """A table written with `set wr_singlescale` and `set wr_vecnames`: a header, then time and one column a vector.

    A dc run writes its sweep (v-sweep) where a transient writes time, and is read with scale="v-sweep".
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if len(names) < 2 or names[0] != scale:
        raise WaveformError(f"{path}: the header does not start with {scale}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name repeats")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} values, the header {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}: line {number} holds a value that is not a number") from None
    if not rows:
        raise WaveformError(f"{path}: no data")
    table = numpy.array(rows)
    return Waveforms(table[:, 0], {name: table[:, index] for index, name in enumerate(names[1:], start=1)}, str(path))

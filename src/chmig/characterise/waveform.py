import math
from bisect import bisect_left
from pathlib import Path


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, name, times, values):
        if len(times) != len(values) or len(times) < 2:
            raise MeasureError(f"{name}: a waveform needs at least two points")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"{name}: time does not increase")
        self.name = name
        self.times = times
        self.values = values

    def at(self, time):
        if not self.times[0] <= time <= self.times[-1]:
            raise MeasureError(f"{self.name}: {time:.4e} s lies outside the run ({self.times[0]:.4e} to {self.times[-1]:.4e} s)")
        index = bisect_left(self.times, time)
        if self.times[index] == time:
            return self.values[index]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def crossing(self, level, rising, start, stop):
        """First time in [start, stop] that the waveform passes level in the given sense."""
        index = max(1, bisect_left(self.times, start))
        for index in range(index, len(self.times)):
            t0, t1 = self.times[index - 1], self.times[index]
            if t0 > stop:
                break
            v0, v1 = self.values[index - 1], self.values[index]
            passed = v0 < level <= v1 if rising else v0 > level >= v1
            if passed:
                time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= time <= stop:
                    return time
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{self.name} does not {sense} through {level:.4g} between {start:.4e} and {stop:.4e} s")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then one per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no data")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {len(names) + 1} were written")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: not a finite number: {line.strip()}")
        # ngspice repeats a time point at a breakpoint; the later value stands
        if times and numbers[0] <= times[-1]:
            if numbers[0] < times[-1]:
                raise MeasureError(f"{path}:{number}: time goes back")
            for column, value in zip(columns, numbers[1:]):
                column[-1] = value
            continue
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return {name: Waveform(f"{path.name}:{name}", times, column) for name, column in zip(names, columns)}


def edge(waveform, start, stop, rising, low_pct=20, high_pct=80, delay_pct=50, rail=None, settled=None):
    """Delay point and transition of one output edge between its start and end levels.

    The levels are those at start and at settled (default stop), because an adiabatic
    output falls only to about the pMOS threshold while the power clock is low and goes
    on sinking slowly. The slew is taken between low_pct and high_pct of that swing, and
    the delay point at delay_pct of the rail when one is given, else of the swing.
    """
    first, last = waveform.at(start), waveform.at(stop if settled is None else settled)
    swing = last - first
    if (swing > 0) != rising or swing == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{waveform.name} does not {sense} between {start:.4e} and {stop:.4e} s "
                           f"({first:.4g} V to {last:.4g} V)")
    low = waveform.crossing(first + swing * low_pct / 100, rising, start, stop)
    high = waveform.crossing(first + swing * high_pct / 100, rising, start, stop)
    level = rail * delay_pct / 100 if rail is not None else first + swing * delay_pct / 100
    middle = waveform.crossing(level, rising, start, stop)
    return middle, abs(high - low)

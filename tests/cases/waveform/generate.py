# ----------------------------------------------------------------------------
# generate.py      writes the waveform printer's test files
# ----------------------------------------------------------------------------
# python3 tests/cases/waveform/generate.py writes every *.out of this folder.
# The files carry no header of their own, because the reader refuses any line
# that ngspice would not print. Each rail steps between its levels within
# 10 ps, so every 10 ps step of the printer lands on a level.
import os

out = os.path.dirname(os.path.abspath(__file__))

# ----------------------------------------------------------------------------
# Rails of channel 0
# ----------------------------------------------------------------------------

HIGH = 1.2
LOW = -2e-4

# (time in ns, rail 0, rail 1) of each ring, linear between points
RINGS = {
    'two': [(0.0, HIGH, LOW), (0.5, HIGH, LOW), (0.51, LOW, HIGH), (1.0, LOW, HIGH)],
    'three': [(0.0, 0.0, 0.0), (0.2, 0.0, 0.0), (0.21, HIGH, 0.0), (0.4, HIGH, 0.0),
              (0.41, 0.0, 0.0), (0.6, 0.0, 0.0), (0.61, 0.0, HIGH), (0.8, 0.0, HIGH),
              (0.81, HIGH, HIGH), (0.9, HIGH, HIGH), (0.91, 0.0, 0.0), (1.0, 0.0, 0.0)],
}


def level(points, index, t):
    for (t0, *v0), (t1, *v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0[index] + (v1[index] - v0[index]) * (t - t0) / (t1 - t0)
    raise ValueError(t)


def channels_text(edit=None):
    names = [f'v({ring}_c0_{index})' for ring in RINGS for index in (0, 1)]
    times = sorted({t for points in RINGS.values() for t, _, _ in points})
    lines = [' time            ' + ''.join(f'  {n:<16}' for n in names)]
    for t in times:
        values = [level(points, index, t) for points in RINGS.values() for index in (0, 1)]
        lines.append(f' {t * 1e-9:.10e}' + ''.join(f'  {v:.10e}' for v in values))
    text = '\n'.join(lines) + '\n'
    return edit(text) if edit else text


# ----------------------------------------------------------------------------
# Wire 0 of one-wire rings
# ----------------------------------------------------------------------------

# (time in ns, wire) of each ring, linear between points; the wire of four
# overshoots the supply once, as a wire held by its keeper alone can
WIRES = {
    'one': [(0.0, LOW), (0.2, LOW), (0.21, HIGH), (0.6, HIGH), (0.61, LOW), (1.0, LOW)],
    'four': [(0.0, LOW), (0.1, LOW), (0.11, HIGH), (0.3, HIGH), (0.31, LOW), (0.5, LOW),
             (0.51, 1.32), (0.7, 1.32), (0.71, LOW), (1.0, LOW)],
}


def wires_text():
    names = [f'v({ring}_w0)' for ring in WIRES]
    times = sorted({t for points in WIRES.values() for t, _ in points})
    lines = [' time            ' + ''.join(f'  {n:<16}' for n in names)]
    for t in times:
        values = [level(points, 0, t) for points in WIRES.values()]
        lines.append(f' {t * 1e-9:.10e}' + ''.join(f'  {v:.10e}' for v in values))
    return '\n'.join(lines) + '\n'


def write(name, text):
    open(os.path.join(out, f'{name}.out'), 'w').write(text)

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

write('channels', channels_text())
write('garbled', channels_text(lambda s: s.replace(' 4.0000000000e-10  1.2', ' 4.0000000000e-10  1.2O', 1)))
write('short_row', channels_text(lambda s: '\n'.join(
    ' '.join(line.split()[:-1]) if line.startswith(' 6.0000000000e-10') else line
    for line in s.split('\n'))))
write('wires', wires_text())

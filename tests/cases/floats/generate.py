# ----------------------------------------------------------------------------
# generate.py      writes the never-floats reader's test files
# ----------------------------------------------------------------------------
# python3 tests/cases/floats/generate.py writes every *.out of this folder:
# a log, a gate waveform file and a table file for each case, and the size
# tables. The tables are linear in the gate, so interpolation is exact and
# each rail's conductance at a sample is set by the gate voltages below.
import os

out = os.path.dirname(os.path.abspath(__file__))

# ----------------------------------------------------------------------------
# Sizes, tables and log
# ----------------------------------------------------------------------------

SIZES = {'wp_drive': 1.0, 'wn_hold': 0.6, 'l_hold': 0.4, 'wn_drive': 1.0,
         'wp_hold': 0.6, 'wn_rst': 0.25}
STEP = 0.1

# conductance in S per um at the gate voltage, source at its supply
SLOPES = {'n_short': 200e-6, 'n_long': 100e-6, 'p_short': 200e-6, 'p_long': 100e-6}

# leakage in A per um: n at gate 0, p at gate 1; larger elsewhere
LEAKS = {'n_short_off': 1e-9, 'n_long_off': 2e-9, 'p_short_off': 3e-9, 'p_long_off': 4e-9}

COLUMNS = ['n_short', 'n_long', 'p_short', 'p_long',
           'n_short_off', 'n_long_off', 'p_short_off', 'p_long_off']


def table_value(name, gate, leaks):
    if name in SLOPES:
        return SLOPES[name] * (gate if name[0] == 'n' else 1 - gate)
    off = gate if name[0] == 'n' else 1 - gate
    return leaks[name] * (1 + 9 * off)


def tables_text(gates=None, leaks=LEAKS, drop=None, scale='v-sweep', edit=None):
    if gates is None:
        gates = [round(STEP * k, 6) for k in range(11)]
    names = [n for n in COLUMNS if n != drop]
    lines = [' ' + scale + ''.join(f'  {n:<16}' for n in names)]
    for gate in gates:
        lines.append(f' {gate:.6e}' + ''.join(f'  {table_value(n, gate, leaks):<16.9g}' for n in names))
    text = '\n'.join(lines) + '\n'
    return edit(text) if edit else text


BASE_LOG = """Circuit: * protocol_sstfb: three stages of st_sstfb_1 on loaded channels, with reset
No. of Data Rows : 41
supply = 1
load = 1
phases = 1
vtp = 0.3
table_vds = 0.05
table_long = 0.4
No. of Data Rows : 11
Note: Simulation executed from .control section 
"""


def sizes_text(sizes):
    return ''.join(f'set {name:<9} {value}\n' for name, value in sizes.items())

# ----------------------------------------------------------------------------
# Gate waveforms
# ----------------------------------------------------------------------------

STAGES = ['xleft', 'xdut', 'xright']
NODES = ['s0', 's1', 'k0', 'k1', 'm0', 'm1', 'a', 'rst']

# every rail held low by its sender's hold-low (40 uS), apart from R1, held
# high by the receiver's hold-high (40 uS)
IDLE = {'s0': 1.0, 's1': 1.0, 'k0': 1.0, 'k1': 1.0, 'm0': 1.0, 'm1': 1.0, 'a': 0.0, 'rst': 0.0}
IDLE_RIGHT = {'m1': 0.0}
IDLE_DUT = {'k1': 0.0}

# ends of each rail: sender stage, receiver stage, index
RAILS = {'l0': ('xleft', 'xdut', 0), 'l1': ('xleft', 'xdut', 1),
         'r0': ('xdut', 'xright', 0), 'r1': ('xdut', 'xright', 1)}


def idle(stage, node):
    if stage == 'xright' and node in IDLE_RIGHT:
        return IDLE_RIGHT[node]
    if stage == 'xdut' and node in IDLE_DUT:
        return IDLE_DUT[node]
    return IDLE[node]


def series(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


def hold_low_gate(target, s=1.0):
    """k that sets the sender's hold-low, with S at s, to target (uS)"""
    upper = SIZES['wn_hold'] * SLOPES['n_short'] * 1e6 * s
    lower = upper * target / (upper - target)
    return lower / (SIZES['wn_hold'] * SLOPES['n_long'] * 1e6)


def hold_high_gate(target, a=0.0):
    """M that sets the receiver's hold-high, with A at a, to target (uS)"""
    upper = SIZES['wp_hold'] * SLOPES['p_short'] * 1e6 * (1 - a)
    lower = upper * target / (upper - target)
    return 1 - lower / (SIZES['wp_hold'] * SLOPES['p_long'] * 1e6)


def dip(time, value):
    """a gate that leaves its idle value for the one sample at time"""
    return [(time - 0.05, None), (time, value), (time + 0.05, None)]


# S0 of the stage under test is low at the first sample, so its pull-up is
# not the start; S1 of the left stage falls at 0.5 ns and crosses 0.7 V at
# 0.53 ns, which is the start
START_EVENTS = {'v(xdut.s0)': [(0.0, 0.0), (0.1, 0.0), (0.2, None)],
                'v(xleft.s1)': [(0.5, None), (0.6, 0.0), (0.9, 0.0), (1.0, None)]}


def gates_text(events={}, drop=None, edit=None, start=True):
    signals = {}
    for stage in STAGES:
        for node in NODES:
            name = f'v({stage}.{node})'
            level = idle(stage, node)
            points = list(START_EVENTS.get(name, [])) if start else []
            points += events.get(name, [])
            signals[name] = [(t, level if v is None else v) for t, v in sorted(points)]
    names = [n for n in signals if n != drop]
    times = set(round(0.25 * k, 6) for k in range(21))
    for n in names:
        times.update(round(t, 6) for t, v in signals[n])
    lines = [' time' + ''.join(f'  {n:<16}' for n in names)]
    for t in sorted(times):
        row = f' {t * 1e-9:.6e}'
        for n in names:
            stage, node = n[2:-1].split('.')
            row += f'  {value_at(signals[n], idle(stage, node), t):<16.9g}'
        lines.append(row)
    text = '\n'.join(lines) + '\n'
    return edit(text) if edit else text


def value_at(points, level, t):
    previous_t, previous_v = 0.0, level
    for tp, vp in points:
        if t < tp - 1e-12:
            if tp == previous_t:
                return vp
            return previous_v + (vp - previous_v) * (t - previous_t) / (tp - previous_t)
        previous_t, previous_v = tp, vp
    return previous_v


def case(name, events={}, log=BASE_LOG, tables=None, gates=None):
    open(os.path.join(out, f'{name}_log.out'), 'w').write(log)
    open(os.path.join(out, f'{name}_gates.out'), 'w').write(gates if gates is not None else gates_text(events))
    open(os.path.join(out, f'{name}_tables.out'), 'w').write(tables if tables is not None else tables_text())


def sender_dip(rail, time, target):
    sender, receiver, index = RAILS[rail]
    return {f'v({sender}.k{index})': dip(time, hold_low_gate(target))}


def receiver_dip(rail, time, target):
    sender, receiver, index = RAILS[rail]
    return {f'v({receiver}.m{index})': dip(time, hold_high_gate(target))}


def joined(*parts):
    result = {}
    for part in parts:
        for name, points in part.items():
            result[name] = result.get(name, []) + points
    return result

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

for name, sizes in [('sizes', SIZES),
                    ('sizes_narrow', dict(SIZES, wn_hold=0.3, wp_hold=0.3)),
                    ('sizes_no_rst', {k: v for k, v in SIZES.items() if k != 'wn_rst'}),
                    ('sizes_long', dict(SIZES, l_hold=0.5))]:
    open(os.path.join(out, f'{name}.out'), 'w').write(sizes_text(sizes))
open(os.path.join(out, 'sizes_unsafe.out'), 'w').write(sizes_text(SIZES) + 'exec true\n')

case('base')

# least over rails, channels, ends and samples
case('rail0_least', joined(sender_dip('l0', 1.5, 30), sender_dip('l1', 2.5, 35)))
case('rail1_least', joined(sender_dip('l0', 1.5, 35), sender_dip('l1', 2.5, 30)))
case('left_least', joined(sender_dip('l0', 1.5, 30), sender_dip('r0', 2.5, 35)))
case('right_least', joined(sender_dip('l0', 1.5, 35), sender_dip('r0', 2.5, 30)))
case('sender_least', joined(sender_dip('r0', 1.5, 30), receiver_dip('r1', 2.5, 35)))
case('receiver_least', joined(sender_dip('r0', 1.5, 35), receiver_dip('r1', 2.5, 30)))
case('early_least', joined(sender_dip('l0', 1.5, 30), sender_dip('l0', 3.5, 35)))
case('late_least', joined(sender_dip('l0', 1.5, 35), sender_dip('l0', 3.5, 30)))

# both ends of a rail count at once: 20 + 6 and 6 + 20 uS on L0
case('ends_sender', joined(sender_dip('l0', 2.0, 20), {'v(xdut.a)': dip(2.0, 0.03)}))
case('ends_receiver', joined(sender_dip('l0', 2.0, 6), {'v(xdut.a)': dip(2.0, 0.1)}))

# a pull-up at 10 uS beside a hold-low at 25 uS, and resets of 2.5 and 5 uS
case('pull_up', {'v(xleft.s0)': dip(2.0, 0.95),
                 'v(xleft.k0)': dip(2.0, hold_low_gate(25, s=0.95))})
case('resets', joined(sender_dip('l0', 2.0, 30),
                      {'v(xleft.rst)': dip(2.0, 0.05), 'v(xdut.rst)': dip(2.0, 0.1)}))

# the window starts at 0.53 ns
case('before_start', sender_dip('l0', 0.25, 10))
case('after_start', sender_dip('l0', 0.75, 10))
case('no_start', gates=gates_text(start=False))

# just either side of the limit
case('limit_met', sender_dip('l1', 2.0, 31.41))
case('limit_past', sender_dip('l1', 2.0, 31.39))

# leakage of a rail held low (5.4 nA) against one held high
case('leakage_high_worst', tables=tables_text(leaks=dict(LEAKS, n_short_off=4e-9)))

# outputs that can't be read
case('empty_tables', tables='')
case('missing_column', tables=tables_text(drop='p_long'))
case('missing_vector', gates=gates_text(drop='v(xright.m1)'))
case('garbled_gates', gates=gates_text(edit=lambda s: s.replace('\n 1.500000e-09  1 ', '\n 1.500000e-09  1.0O', 1)))
case('garbled_tables', tables=tables_text(edit=lambda s: s.replace('2e-05', '2e-O5', 1)))
case('short_sweep', tables=tables_text(gates=[round(STEP * k, 6) for k in range(10)]))
case('late_sweep', tables=tables_text(gates=[round(STEP * k, 6) for k in range(1, 11)]))
case('negative_table', tables=tables_text(edit=lambda s: s.replace('0.0001  ', '-0.0001 ', 1)))
case('time_tables', tables=tables_text(scale='time'))
case('no_table_long', log=BASE_LOG.replace('table_long = 0.4\n', ''))
case('garbled_log', log=BASE_LOG.replace('table_long = 0.4', 'table_long = 0.4O'))

# thresholds and supply
case('vtp_zero', log=BASE_LOG.replace('vtp = 0.3', 'vtp = 0'))
case('negative_supply', log=BASE_LOG.replace('supply = 1', 'supply = -1'))

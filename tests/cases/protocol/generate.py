# ----------------------------------------------------------------------------
# generate.py      writes the protocol reader's test logs
# ----------------------------------------------------------------------------
# python3 tests/cases/protocol/generate.py writes every *_log.out,
# *_waves.out and *_aligned.out of this folder. The files carry no header of
# their own, because the reader refuses any line that ngspice would not
# print. A case without its own *_aligned.out is read with the base case's.
import os
out = os.path.dirname(os.path.abspath(__file__))
E = 0.1  # edge, ns

def pulse(low_start, high_start, base, peak):
    """base level, moving to peak at low_start (edge E), back at high_start,
    or held at peak to the end when high_start is None"""
    points = [(low_start, base), (low_start + E, peak)]
    if high_start is not None:
        points += [(high_start, peak), (high_start + E, base)]
    return points

# up gates: 1 idle, low during pull-up. crossing 0.7 on the way up at rise_start + 0.07
# down gate: 0 idle, high during pull-down. crossing 0.3 at rise_start + 0.03, on fall at fall_start + 0.07
def channel(transactions, up_on_at_start=None):
    """transactions: list of (value, up_fall, up_rise, down_rise, down_fall);
    ur or df None holds that driver on to the end, dr None leaves it out"""
    up = {0: [], 1: []}
    down = []
    for value, uf, ur, dr, df in transactions:
        up[value] += pulse(uf, ur, 1.0, 0.0)
        if dr is not None:
            down += pulse(dr, df, 0.0, 1.0)
    init = {0: 1.0, 1: 1.0}
    if up_on_at_start is not None:
        value, rise = up_on_at_start
        init[value] = 0.0
        up[value] += [(rise, 0.0), (rise + E, 1.0)]
    return up, down, init

def release(ur, dr):   # ps: down crossing minus up crossing
    return round(((dr + 0.03) - (ur + 0.07)) * 1000, 3)

base_l = [(0, 0.5, 1.0, 1.2, 1.6), (1, 2.0, 2.5, 2.72, 3.1), (0, 3.5, 4.0, 4.2, 4.6)]
# L: release 160, 180; return (next up fall crossing 0.7 at uf+0.03) - (down fall crossing 0.3 at df+0.07)
base_r = [(1, 0.9, 1.4, 1.64, 2.0), (0, 2.4, 2.9, 3.14, 3.5), (1, 3.9, 4.4, 4.64, 4.9)]

def case(name, log=None, l=base_l, r=base_r, r_start=(0, 0.2), reset=None, drop=None, edit=None, raw=None, peaks={}, extra={}, floors={}, early=None, rises={}, falls={}, aligned=None):
    logtext = log if log is not None else base_log
    if raw is not None:
        open(os.path.join(out, f'{name}_waves.out'), 'w').write(raw)
    else:
        signals = {}
        ul, dl, il = channel(l)
        ur, dr, ir = channel(r, r_start)
        signals['v(xleft.s0)'] = (ul[0], il[0])
        signals['v(xleft.s1)'] = (ul[1], il[1])
        signals['v(xdut.a)'] = (dl, 0.0)
        signals['v(xdut.s0)'] = (ur[0], ir[0])
        signals['v(xdut.s1)'] = (ur[1], ir[1])
        signals['v(xright.a)'] = (dr + (pulse(*early, 0.0, 1.0) if early else []), 0.0)
        for prefix, transactions in (('l', l), ('r', r)):
            for end in ('s', 'r'):
                for value in (0, 1):
                    node = f'v({prefix}{end}{value})'
                    pts = []
                    for index, (tv, uf, ur, dr, df) in enumerate(transactions):
                        if tv != value:
                            continue
                        level = peaks.get((node, index), 1.0)
                        floor = floors.get((node, index), 0.0)
                        rise = rises.get((node, index), (uf + 0.05, uf + 0.15))
                        pts += [(rise[0], 0.0), (rise[1], level)]
                        if dr is not None:
                            fall = falls.get((node, index), (dr + 0.05, dr + 0.15))
                            pts += [(fall[0], level), (fall[1], floor)]
                    pts += extra.get(node, [])
                    signals[node] = (pts, 0.0)
        # aggressor: rises at 2.0, falls at 3.5
        signals['v(agg)'] = ([(2.0, 0.0), (2.1, 1.0), (3.5, 1.0), (3.6, 0.0)], 0.0)
        rails = ['v(rls0)', 'v(rls1)', 'v(rlr0)', 'v(rlr1)', 'v(rrs0)', 'v(rrs1)', 'v(rrr0)', 'v(rrr1)']
        for n in rails:
            signals[n] = ([(0.8, 1.0), (0.9, 0.0)], 1.0)
        signals['v(xreset_dut.s0)'] = ([(0.8, 0.0), (0.9, 1.0)], 0.0)
        signals['v(xreset_dut.s1)'] = ([(0.8, 0.0), (0.9, 1.0)], 0.0)
        signals['v(xreset_dut.a)'] = ([(0.8, 1.0), (0.9, 0.0)], 1.0)
        # coupled bump of 0.2 on rlr0 after the aggressor's rise
        signals['v(rlr0)'] = (signals['v(rlr0)'][0] + [(2.0, 0.0), (2.1, 0.2), (2.2, 0.2), (2.4, 0.0)], 1.0)
        if reset:
            for n, pts in reset.items():
                signals[n] = (signals[n][0] + pts, signals[n][1])
        if aligned is not None:
            write_aligned(name, signals, l, r, **aligned)
        if drop:
            del signals[drop]
        names = ['v(agg)', 'v(ls0)', 'v(ls1)', 'v(lr0)', 'v(lr1)', 'v(rs0)', 'v(rs1)', 'v(rr0)', 'v(rr1)', 'v(xleft.s0)', 'v(xleft.s1)', 'v(xdut.a)', 'v(xdut.s0)', 'v(xdut.s1)', 'v(xright.a)'] + rails + ['v(xreset_dut.s0)', 'v(xreset_dut.s1)', 'v(xreset_dut.a)']
        write_table(f'{name}_waves.out', signals, names, edit)
    open(os.path.join(out, f'{name}_log.out'), 'w').write(logtext)

def write_table(file_name, signals, names, edit=None):
    names = [n for n in names if n in signals]
    times = set(round(0.25 * k, 6) for k in range(21))
    for n in names:
        for tp, vp in signals[n][0]:
            times.add(round(tp, 6))
    times = sorted(times)
    lines = [' time' + ''.join(f'  {n:<16}' for n in names)]
    for t in times:
        row = f' {t*1e-9:.6e}'
        for n in names:
            pts, init = signals[n]
            row += f'  {value_at(pts, init, t):<16.9g}'
        lines.append(row)
    text = '\n'.join(lines) + '\n'
    if edit:
        text = edit(text)
    open(os.path.join(out, file_name), 'w').write(text)

# the aligned copy: the main copy's gates and rails under their own names,
# and one aggressor a rail that falls 0.125 ns from each pull-up's end (gate
# through 0.7 at ur + 0.07) and rises from each pull-down's end (df + 0.07);
# shift moves one edge, keyed (aggressor, transaction index, 'fall' or 'rise')
def write_aligned(name, signals, l, r, extra={}, shift={}, drop=None, edit=None, raw=None):
    if raw is not None:
        open(os.path.join(out, f'{name}_aligned.out'), 'w').write(raw)
        return
    rename = {'v(xleft.s0)': 'v(xpulse_left.s0)', 'v(xleft.s1)': 'v(xpulse_left.s1)', 'v(xdut.a)': 'v(xpulse_dut.a)',
              'v(xdut.s0)': 'v(xpulse_dut.s0)', 'v(xdut.s1)': 'v(xpulse_dut.s1)', 'v(xright.a)': 'v(xpulse_right.a)'}
    for prefix in ('l', 'r'):
        for end in ('s', 'r'):
            for value in (0, 1):
                rename[f'v({prefix}{end}{value})'] = f'v(p{prefix}{end}{value})'
    copied = {rename[n]: (list(pts) + extra.get(rename[n], []), init) for n, (pts, init) in signals.items() if n in rename}
    for prefix, transactions in (('l', l), ('r', r)):
        for value in (0, 1):
            node = f'v(agg_{prefix}{value})'
            pts = []
            for index, (tv, uf, ur, dr, df) in enumerate(transactions):
                if tv != value:
                    continue
                fall = ur + 0.07 + shift.get((node, index, 'fall'), 0.0)
                pts += [(fall, 1.0), (fall + 0.125, 0.0)]
                # a capture inside its pull-up has no rising edge, nor has a
                # rise shifted by None
                rise_shift = shift.get((node, index, 'rise'), 0.0)
                if df > ur and rise_shift is not None:
                    rise = df + 0.07 + rise_shift
                    pts += [(rise, 0.0), (rise + 0.125, 1.0)]
            copied[node] = (pts, 1.0)
    if drop:
        del copied[drop]
    names = ['v(agg_l0)', 'v(agg_l1)', 'v(agg_r0)', 'v(agg_r1)', 'v(pls0)', 'v(pls1)', 'v(plr0)', 'v(plr1)', 'v(prs0)', 'v(prs1)', 'v(prr0)', 'v(prr1)',
             'v(xpulse_left.s0)', 'v(xpulse_left.s1)', 'v(xpulse_dut.a)', 'v(xpulse_dut.s0)', 'v(xpulse_dut.s1)', 'v(xpulse_right.a)']
    write_table(f'{name}_aligned.out', copied, names, edit)

base_log = """Circuit: * protocol_sstfb: three stages of st_sstfb_1 on loaded channels, with reset
No. of Data Rows : 61
supply = 1
load = 1
transactions = 2
phases = 1
reset_release = 1e-9
reset_window = 4e-9
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1001
vtn                 =  3.000000e-01
vtp_gate            =  7.000000e-01
inv_lo_switch       =  5.000000e-01
inv_hi_switch       =  5.000000e-01
vtp = 0.3
Note: Simulation executed from .control section 
"""

def value_at(pts, init, t):
    pts = sorted(pts)
    prev_t, prev_v = 0.0, init
    for tp, vp in pts:
        if t < tp - 1e-12:
            return prev_v + (vp - prev_v) * (t - prev_t) / (tp - prev_t)
        prev_t, prev_v = tp, vp
    return prev_v

def with_l(index, item):
    l = list(base_l); l[index] = item; return l
def with_r(index, item):
    r = list(base_r); r[index] = item; return r

case('base', aligned={})
case('fight_second', l=with_l(1, (1, 2.0, 2.5, 2.68, 3.1)))
case('fight_return', l=[(0, 0.5, 1.0, 1.2, 1.6), (1, 1.74, 2.5, 2.72, 3.1), (0, 3.5, 4.0, 4.2, 4.6)])
case('fight_right', r=with_r(0, (1, 0.9, 1.4, 1.56, 2.0)))
case('fight_past', l=with_l(0, (0, 0.5, 1.0, 1.039, 1.6)))
case('fight_return_past', r=[(1, 0.9, 1.4, 1.64, 2.0), (0, 2.039, 2.9, 3.14, 3.5), (1, 3.9, 4.4, 4.64, 4.9)])
case('one_value', l=[(0, 0.5, 1.0, 1.2, 1.6), (0, 2.0, 2.5, 2.72, 3.1), (0, 3.5, 4.0, 4.2, 4.6)])
case('few', log=base_log.replace('transactions = 2', 'transactions = 4'))
case('window_long', log=base_log.replace('reset_window = 4e-9', 'reset_window = 5e-9'))
case('reset_rail_least', reset={'v(rrs1)': [(3.0, 0.0), (3.1, 0.03)]})
case('reset_state_least', reset={'v(xreset_dut.s1)': [(3.0, 1.0), (3.05, 0.97), (3.15, 0.97), (3.2, 1.0)]})
case('reset_active_least', reset={'v(xreset_dut.a)': [(4.0, 0.0), (4.05, 0.04), (4.15, 0.04), (4.2, 0.0)],
                                  'v(rrs1)': [(3.0, 0.0), (3.1, 0.03)]})
case('reset_band_past', reset={'v(rrs1)': [(3.0, 0.0), (3.1, 0.051)]})
case('reset_noise_past', reset={'v(rlr0)': [(2.15, 0.301)]})
case('reset_state_past', reset={'v(xreset_dut.s0)': [(3.0, 1.0), (3.05, 0.949), (3.15, 0.949), (3.2, 1.0)]})
case('reset_active_past', reset={'v(xreset_dut.a)': [(4.0, 0.0), (4.05, 0.051), (4.15, 0.051), (4.2, 0.0)]})
case('reset_quiet_bump', reset={'v(rrr1)': [(1.9, 0.0), (2.0, 0.06), (2.05, 0.0)]})
case('reset_late', reset={'v(rrr0)': [(0.8, 1.0), (0.9, 1.0), (0.95, 1.0), (1.0, 0.0)]})
case('swing_left_least', peaks={('v(lr0)', 0): 0.97, ('v(rs1)', 0): 0.98})
case('swing_right_least', peaks={('v(lr0)', 0): 0.98, ('v(rs1)', 0): 0.97})
case('swing_band_past', peaks={('v(rr0)', 1): 0.949})
case('swing_noise_least', extra={'v(ls1)': [(2.3, 1.0), (2.35, 0.72), (2.4, 1.0)]})
case('swing_noise_past', extra={'v(ls1)': [(2.3, 1.0), (2.35, 0.699), (2.4, 1.0)]})
case('swing_low_noise_past', extra={'v(rr1)': [(2.7, 0.0), (2.75, 0.301), (2.8, 0.0)]})
case('swing_low_band_past', floors={('v(lr1)', 1): 0.051})
case('swing_after_release', extra={'v(ls0)': [(1.3, 1.0), (1.32, 0.6), (1.34, 1.0)]})
case('fight_start', early=(0.1, 0.4))
case('missing_vector', drop='v(xright.a)')
case('garbled', edit=lambda s: s.replace('\n 2.500000e-09  1 ', '\n 2.500000e-09  1.0O', 1))
case('short_row', edit=lambda s: '\n'.join(l if not l.startswith(' 3.000000e-09') else ' '.join(l.split()[:-1]) for l in s.split('\n')))
case('time_back', edit=lambda s: s.replace(' 3.000000e-09', ' 2.000000e-09', 1))
case('empty_waves', raw='')
case('empty_log', log='')
case('garbled_log', log=base_log.replace('3.000000e-01', '3.0000O0e-01'))
case('failed_measure', log=base_log.replace('inv_lo_switch       =  5.000000e-01', ' meas dc inv_lo_switch when v(xprobe.m0)=v(sweep) failed!'))
case('twice', log=base_log + 'vtn = 0.31\n')

# hold, pulse widths and aligned edges
def dip(start, level):
    """a triangular excursion of a rail to level, 0.1 ns wide"""
    base = 1.0 if level > 0.5 else 0.0
    return [(start, base), (start + 0.05, level), (start + 0.1, base)]

case('hold_first', extra={'v(lr0)': dip(1.1, 0.75), 'v(lr1)': dip(2.6, 0.78)})
case('hold_later', extra={'v(lr0)': dip(1.1, 0.78), 'v(lr1)': dip(2.6, 0.75)})
case('hold_right', extra={'v(lr0)': dip(1.1, 0.78), 'v(rr1)': dip(1.52, 0.75)})
case('hold_sender', extra={'v(ls0)': dip(1.1, 0.6)})
case('hold_past', extra={'v(lr0)': dip(1.1, 0.699)})
case('active_first', falls={('v(ls0)', 0): (1.45, 1.55)})
case('active_later', falls={('v(ls1)', 1): (2.97, 3.07)})
case('active_up', rises={('v(lr0)', 0): (0.75, 0.85)})
case('active_down_past', falls={('v(ls0)', 0): (1.581, 1.681)})
case('active_up_past', rises={('v(lr0)', 0): (0.981, 1.081)})
case('active_never', peaks={('v(lr0)', 0): 0.85})
case('active_noise_high', aligned={'extra': {'v(plr0)': dip(1.1, 0.75), 'v(pls1)': dip(3.45, 0.22)}})
case('active_noise_low', aligned={'extra': {'v(plr0)': dip(1.1, 0.78), 'v(pls1)': dip(3.45, 0.25)}})
case('active_noise_right', aligned={'extra': {'v(plr0)': dip(1.1, 0.78), 'v(prr1)': dip(1.52, 0.75)}})
case('active_noise_past', aligned={'extra': {'v(plr0)': dip(1.1, 0.699)}})
case('active_noise_low_past', aligned={'extra': {'v(pls1)': dip(3.45, 0.301)}})
case('active_noise_main', extra={'v(lr0)': dip(1.1, 0.75)})
case('aligned_late', aligned={'shift': {('v(agg_l0)', 0, 'fall'): 0.011}})
case('aligned_early', aligned={'shift': {('v(agg_r1)', 0, 'rise'): -0.011}})
case('aligned_inside', aligned={'shift': {('v(agg_l0)', 0, 'fall'): 0.009}})
case('aligned_no_rise', aligned={'shift': {('v(agg_r1)', 0, 'rise'): None}})
case('aligned_capture_inside', l=with_l(0, (0, 0.5, 1.0, 0.6, 0.75)), aligned={})
case('aligned_missing_vector', aligned={'drop': 'v(agg_r1)'})
case('aligned_garbled', aligned={'edit': lambda s: s.replace('\n 2.500000e-09  1 ', '\n 2.500000e-09  1.0O', 1)})
case('aligned_empty', aligned={'raw': ''})
case('inactive_up', falls={('v(ls0)', 0): (2.90, 3.00)})
case('inactive_later', rises={('v(lr1)', 1): (2.15, 2.25)})
case('inactive_right', rises={('v(rr1)', 0): (1.05, 1.15)})
case('inactive_down_past', rises={('v(lr0)', 0): (1.141, 1.241)})
case('inactive_up_past', falls={('v(ls0)', 0): (3.441, 3.541)})
case('inactive_noise_high', extra={'v(ls0)': dip(0.9, 0.75), 'v(lr1)': dip(3.45, 0.22)})
case('inactive_noise_low', extra={'v(ls0)': dip(0.9, 0.78), 'v(lr1)': dip(3.45, 0.25)})
case('inactive_noise_right', extra={'v(ls0)': dip(0.9, 0.78), 'v(rr0)': dip(2.75, 0.75)})
case('inactive_noise_own_rail', extra={'v(ls0)': dip(2.45, 0.25)})
case('inactive_noise_past', extra={'v(ls0)': dip(0.9, 0.699)})
case('inactive_noise_low_past', extra={'v(lr1)': dip(3.45, 0.301)})

# transaction count: each channel ends with a pull-up that no pull-down
# follows, so exactly three transactions complete on L and on R
tails_l = base_l + [(1, 4.75, None, None, None)]
tails_r = base_r + [(0, 5.05, None, None, None)]
case('count_exact', log=base_log.replace('transactions = 2', 'transactions = 3'), l=tails_l, r=tails_r)
case('count_short', log=base_log.replace('transactions = 2', 'transactions = 4'), l=tails_l, r=tails_r)
case('count_fraction', log=base_log.replace('transactions = 2', 'transactions = 6.5'))

# drivers that never turn off, a rail that never rises
case('up_never_off', l=with_l(1, (1, 2.0, None, 2.72, 3.1)))
case('down_never_off', l=base_l[:1] + [(1, 2.0, 2.5, 2.72, None)])
case('no_high', peaks={('v(ls0)', 0): 0.0, ('v(ls0)', 2): 0.0})

# thresholds, reset window and samples
case('vtn_zero', log=base_log.replace('vtn                 =  3.000000e-01', 'vtn                 =  0.000000e+00'))
case('release_before', log=base_log.replace('reset_release = 1e-9', 'reset_release = -1e-9'))
case('release_after', log=base_log.replace('reset_release = 1e-9', 'reset_release = 6e-9'))
case('window_between', log=base_log.replace('reset_release = 1e-9', 'reset_release = 1.15e-9')
     .replace('reset_window = 4e-9', 'reset_window = 1e-12'))
case('one_sample', edit=lambda s: '\n'.join(s.split('\n')[:2]) + '\n')
case('aligned_one_sample', aligned={'edit': lambda s: '\n'.join(s.split('\n')[:2]) + '\n'})
case('overflow', edit=lambda s: s.replace('\n 2.500000e-09  1 ', '\n 2.500000e-09  1e999', 1))

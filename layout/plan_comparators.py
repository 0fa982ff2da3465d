"""Plan device columns, channel tracks and feeds for layout/comparators.tcl."""
import itertools
import sys

from netlist import read_devices

TRACK = 0.48      # met2 track pitch
FEED = 0.48       # feed column pitch
PIN = 0.6         # pin spacing at the bottom edge
CLEAR = 0.40      # stub centres closer than this collide
START = 1.5       # row start, right of the supply risers and the in jog

devices = read_devices('cells/comparators.spice')

# Rows bottom to top, and channels as (lower row, upper row)
# The OFF cascode, its sinks and the OFF preamplifier gate sit together in channel A,
# so the doff track stays short.
rows = {
    'N1': 'XMSON XMNON1 XNON2 XCXON XMSOFF XMNOFF',
    'P1': 'XMPON XMCON XMCOFF XMPOFF XMKOFF XPOFF2',
    'P2': 'XCXOFF XPON2 XPB',
    'N2': 'XNOFF2 XNB XMNON2',
    'N3': 'XTON1 XTON2 XTON5 XCTONN XTOFF1 XTOFF2 XTOFF5 XCTOFFN XIOFF2',
    'P3': 'XTON3 XTON4 XTON6 XCTONP XTOFF3 XTOFF4 XTOFF6 XCTOFFP XIOFF1',
}
order = ['N1', 'P1', 'P2', 'N2', 'N3', 'P3']
channels = {'A': ('N1', 'P1'), 'B': ('P2', 'N2'), 'C': ('N3', 'P3')}
channel_order = ['A', 'B', 'C']
flip = {'XIOFF2', 'XNB', 'XMCOFF', 'XMPOFF', 'XMKOFF', 'XPOFF2', 'XMSOFF', 'XNOFF2', 'XMNON2', 'XTON5', 'XTOFF5', 'XTON2', 'XTON4', 'XTOFF2', 'XTOFF4', 'XMSON'}
# pin feeds at the x where layout/pixel.tcl joins them
pins = {'off': 18.535, 'on': 19.135, 'voff': 20.14, 'von': 20.74, 'sleep': 21.34}
rail = {r: ('vss' if r.startswith('N') else 'vdda') for r in rows}
other = {'vss': 'vdda', 'vdda': 'vss'}
channel_of = {}
for ch, (low, high) in channels.items():
    channel_of[low] = (ch, 'bot')
    channel_of[high] = (ch, 'top')

# Place devices and collect their stubs
placed = {}
stubs = {ch: [] for ch in channels}      # (x, net, side)
supply_ends = {ch: [] for ch in channels}
ends = {}
for row in order:
    x = START
    ch, side = channel_of[row]
    for name in rows[row].split():
        dev = devices[name]
        l = dev['l']
        sd = l / 2 + 0.16
        left, right = (dev['s'], dev['d']) if name in flip else (dev['d'], dev['s'])
        cols = {'L': -sd, 'R': sd, 'G': (-sd - 0.445) if l < 0.5 else 0.0}
        cx = x - (min(cols.values()) - 0.215)
        placed[name] = dict(row=row, x=round(cx, 3), left=left, right=right, tie='-')
        for key, net in (('G', dev['g']), ('L', left), ('R', right)):
            if key != 'G' and net == rail[row]:
                supply_ends[ch].append((round(cx + cols[key], 3), net, side, name, key))
                continue
            stubs[ch].append((round(cx + cols[key], 3), net, side))
        x = cx + l / 2 + 0.145 + 0.37
    ends[row] = x
print('row ends', {k: round(v, 2) for k, v in ends.items()}, file=sys.stderr)

# Tie a supply track in a channel to the nearest rail terminal of the facing row
for ch in channels:
    for net in ('vdda', 'vss'):
        want = [x for x, n, s in stubs[ch] if n == net]
        if not want:
            continue
        x0 = want[0]
        choice = min((t for t in supply_ends[ch] if t[1] == net), key=lambda t: abs(t[0] - x0))
        x, n, side, name, key = choice
        placed[name]['tie'] = key
        stubs[ch].append((x, n, side))

# Channels where each net lands
uses = {}
for ch in channel_order:
    for x, net, side in stubs[ch]:
        uses.setdefault(net, set()).add(ch)
index = {ch: i for i, ch in enumerate(channel_order)}
feeds = {}
for net, chs in uses.items():
    if net == 'in':
        continue
    low = min(chs, key=index.get)
    high = max(chs, key=index.get)
    if net in pins or low != high:
        feeds[net] = (low, high, net in pins)

# Feed columns right of every row that a feed crosses
feed_x = {}
taken = []      # (x, low level, high level, pin)
def crossed(net):
    low, high, pin = feeds[net]
    lo = -1 if pin else index[low]
    hi = index[high]
    rows_crossed = []
    for i, ch in enumerate(channel_order):
        l, u = channels[ch]
        if lo < i <= hi:
            rows_crossed.append(l)
        if lo <= i < hi:
            rows_crossed.append(u)
    return lo, hi, rows_crossed
for net in sorted(feeds, key=lambda n: (not feeds[n][2], -len(crossed(n)[2]), n)):
    lo, hi, rc = crossed(net)
    pin = feeds[net][2]
    x = max(ends[r] for r in rc) + 0.3 + 0.13
    if pin:
        if pins[net] < x - 1e-6:
            sys.exit('pin feed %s at %.3f crosses a row ending at %.3f' % (net, pins[net], x - 0.43))
        x = pins[net]
    while not pin:
        ok = True
        for tx, tlo, thi, tpin in taken:
            if abs(tx - x) < FEED - 1e-6 and not (hi < tlo or lo > thi):
                ok = False
            if pin and tpin and abs(tx - x) < PIN - 1e-6:
                ok = False
        if ok:
            break
        x += 0.06
    x = round(x, 3)
    taken.append((x, lo, hi, pin))
    feed_x[net] = x
    low, high, _ = feeds[net]
    stubs[low].append((x, net, 'bot' if pin or low == high else 'top'))
    if high != low:
        stubs[high].append((x, net, 'bot'))
    for ch in uses[net]:
        if index[low] < index[ch] < index[high]:
            stubs[ch].append((x, net, 'top'))
            stubs[ch].append((x, net, 'bot'))
width = round(max(list(feed_x.values()) + [max(ends.values())]) + 0.5, 3)

# Tracks per channel
tracks = {}
for ch, st in stubs.items():
    span = {}
    for x, net, _ in st:
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    if 'in' in span:
        span['in'] = (1.25, span['in'][1])
    for net in span:
        a, b = span[net]
        span[net] = (a - 0.16, b + 0.16)
    above = {net: set() for net in span}
    for (x1, n1, s1), (x2, n2, s2) in itertools.product(st, st):
        if s1 == 'top' and s2 == 'bot' and n1 != n2 and abs(x1 - x2) < CLEAR:
            above[n2].add(n1)
    done = {}
    k = 0
    while len(done) < len(span):
        ready = sorted((span[n][0], n) for n in span if n not in done and above[n] <= set(done))
        if not ready:
            sys.exit('cycle in channel %s: %s' % (ch, {n: above[n] - set(done) for n in span if n not in done}))
        end = -1e9
        for a, n in ready:
            if a > end + 0.2:
                done[n] = k
                end = span[n][1]
        k += 1
    tracks[ch] = {n: (done[n], span[n]) for n in span}
    print('channel', ch, 'tracks', k, file=sys.stderr)
print('width', width, file=sys.stderr)

out = ['set comparators_devices {']
for row in order:
    for name in rows[row].split():
        p = placed[name]
        dev = devices[name]
        out.append('    {%s %s %g %g %s %.3f %s %s %s %s}' % (name, dev['model'], dev['w'], dev['l'], row, p['x'], p['left'], dev['g'], p['right'], p['tie']))
out.append('}')
out.append('set comparators_tracks {')
for ch in channel_order:
    for net, (k, (a, b)) in sorted(tracks[ch].items(), key=lambda t: (t[1][0], t[1][1][0])):
        out.append('    {%s %s %d %.3f %.3f}' % (ch, net, k, a, b))
out.append('}')
out.append('set comparators_feeds {')
for net in sorted(feed_x, key=feed_x.get):
    low, high, pin = feeds[net]
    out.append('    {%s %.3f %s %s %d}' % (net, feed_x[net], low, high, pin))
out.append('}')
out.append('set comparators_width %.3f' % width)
print('\n'.join(out))

"""Plan device columns and channel tracks for layout/handshake.tcl."""
import itertools
import sys

from netlist import read_devices

PITCH = 0.46      # stub column spacing
TRACK = 0.48      # met2 track pitch
CLEAR = 0.40      # stub centres closer than this collide

# Fixed by the pin heights and the request pins that layout/pixel.tcl joins
TRACK_COUNT = {'A': 11, 'B': 12}
PINNED = {
    'A': {'rstb': 0, 'ack': 1, 'vrefr': 2, 'hold': 5, 'req_on': 5, 'req_off': 6},
    'B': {'off': 0, 'on': 1},
}
WIDTH = 34.45

# vrefr leaves the channels
# Its gates are lifted to metal3, which runs over the vdda rail, so that no logic
# track or feed lies beside it. In channel A it keeps only its pin, up to the riser.
RISER = 'vrefr'
RISER_X = 0.45
# a track beside a lifted gate stays empty this far either side of it
KEEP = 0.8

devices = read_devices('cells/handshake.spice')

rows = {
    'A_N': 'XMS1 XMR2 XMC3 XMC4 XMC6 XMR4 XMR6 XMR8 XNB3 XNB2 XFK4 XDN1 XDN2',
    'A_P': 'XMS4 XMR1 XMS2 XMS5 XMS3 XMC1 XMC2 XMC5 XMR3 XMR5 XMR7 XNB1 XDP1 XDP2',
    'B_P': 'XLC2 XLP1 XLK1 XLK2 XLP4 XLP5 XFP1 XFK1 XFK2 XFC2 XFP4 XFP5',
    'B_N': 'XLC1 XLN1 XLN2 XLN3 XLK3 XLK4 XLN4 XLN5 XFC1 XFN1 XFN2 XFN3 XFK3 XFN4 XFN5',
}
rail = {'A_N': 'vss', 'B_N': 'vss', 'A_P': 'vdda', 'B_P': 'vdda'}
# channel: (row above, row below)
channels = {'A': ('A_P', 'A_N'), 'B': ('B_N', 'B_P')}
ports = 'on off ack hold vrefr req_on req_off rstb'.split()
# Mirror these so that the centred gates of the half-micron devices do not face a
# stub whose net must lie above theirs, which left no order for channel A's clr and
# clrb or channel B's roff and roffb.
flip = {'XMC6', 'XFP4', 'XFN5'}

placed = {}
stubs = {'A': [], 'B': []}   # (x, net, side) side 'top' or 'bot'
drops = []
width = {}
for row, names in rows.items():
    x = 0.6
    for name in names.split():
        dev = devices[name]
        l = dev['l']; sd = l / 2 + 0.145
        left, right = (dev['s'], dev['d']) if name in flip else (dev['d'], dev['s'])
        cols = {'L': -sd, 'R': sd, 'G': (-sd - PITCH) if l < 0.5 else 0.0}
        lo = min(cols.values()) - 0.23
        cx = x - lo
        placed[name] = dict(row=row, x=round(cx, 3), left=left, right=right)
        ch = 'A' if row.startswith('A') else 'B'
        side = 'top' if channels[ch][0] == row else 'bot'
        for key, net in (('G', dev['g']), ('L', left), ('R', right)):
            if key != 'G' and net == rail[row]:
                continue
            if net == RISER:
                drops.append((name, round(cx + cols[key], 3)))
                continue
            stubs[ch].append((round(cx + cols[key], 3), net, side))
        x = cx + sd + 0.37
    width[row] = x
print('row widths', {k: round(v, 2) for k, v in width.items()}, file=sys.stderr)

nets_by_ch = {ch: set(n for _, n, _ in st) for ch, st in stubs.items()}
cross = sorted(nets_by_ch['A'] & nets_by_ch['B'])
print('cross nets', cross, file=sys.stderr)
xend = max(width.values()) + 0.3
feed = {net: round(xend + i * TRACK + 0.13, 3) for i, net in enumerate(cross)}
vss_x = round(xend + len(cross) * TRACK + 0.13, 3)
xright = WIDTH
if vss_x + 0.5 > xright:
    sys.exit('block wider than %.2f' % WIDTH)
right_ports = {'req_on', 'req_off'}

tracks = {}
ntracks = {}
for ch, st in stubs.items():
    span = {}
    for x, net, _ in st:
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    if ch == 'A':
        span[RISER] = (RISER_X, RISER_X + 0.04)
    for net in span:
        a, b = span[net]
        if net in ports and not (net in cross and ch == 'B'):
            if net in right_ports:
                b = xright - 0.16
            else:
                a = 0.16
        if net in cross:
            b = max(b, feed[net])
        span[net] = (a - 0.16, b + 0.16)
    # top stub net must sit above bottom stub net where columns collide
    above = {net: set() for net in span}
    for (x1, n1, s1), (x2, n2, s2) in itertools.product(st, st):
        if s1 == 'top' and s2 == 'bot' and n1 != n2 and abs(x1 - x2) < CLEAR:
            above[n2].add(n1)
    pinned = PINNED[ch]
    done = {}
    k = 0
    while len(done) < len(span):
        if k >= TRACK_COUNT[ch]:
            sys.exit('channel %s needs more than %d tracks' % (ch, TRACK_COUNT[ch]))
        # keep the track beside a row clear under that row's lifted gates
        blocked = [(x - KEEP, x + KEEP) for name, x in drops
                   if placed[name]['row'] == channels[ch][0] and k == 0
                   or placed[name]['row'] == channels[ch][1] and k == TRACK_COUNT[ch] - 1]
        placed_here = [n for n in span if pinned.get(n) == k]
        for n in placed_here:
            if not above[n] <= set(done):
                sys.exit('pinned %s on track %d lies above %s' % (n, k, above[n] - set(done)))
        ready = sorted((span[n][0], n) for n in span
                       if n not in done and n not in pinned and above[n] <= set(done))
        for a, n in ready:
            b = span[n][1]
            if any(a < x1 and b > x0 for x0, x1 in blocked):
                continue
            if all(a > span[m][1] + 0.2 or b < span[m][0] - 0.2 for m in placed_here):
                placed_here.append(n)
        # a net placed on this track must not be above a net placed on the same track
        for n in placed_here:
            done[n] = k
        k += 1
    tracks[ch] = {n: (done[n], span[n]) for n in span}
    ntracks[ch] = TRACK_COUNT[ch]
    print('channel', ch, 'tracks', k, file=sys.stderr)

out = []
out.append('set handshake_devices {')
for row, names in rows.items():
    for name in names.split():
        p = placed[name]; dev = devices[name]
        out.append('    {%s %s %g %g %s %.3f %s %s %s}' % (name, dev['model'], dev['w'], dev['l'], row, p['x'], p['left'], dev['g'], p['right']))
out.append('}')
out.append('set handshake_tracks {')
for ch in tracks:
    for net, (k, (a, b)) in sorted(tracks[ch].items(), key=lambda t: t[1][0]):
        out.append('    {%s %s %d %.3f %.3f}' % (ch, net, k, a, b))
out.append('}')
out.append('set handshake_feeds {')
for net, x in feed.items():
    out.append('    {%s %.3f}' % (net, x))
out.append('}')
out.append('set handshake_channels {%s}' % ' '.join('%s %d' % t for t in ntracks.items()))
out.append('set handshake_riser {%s %.3f}' % (RISER, RISER_X))
out.append('set handshake_width %.3f' % xright)
print('\n'.join(out))

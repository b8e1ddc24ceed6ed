"""mash: bit-exact reference of the MASH 1-1-1 modulator (rtl/mash.sv), dither and LFSR included.

Written from mash.sv's header and body, one register a line, in whole-number arithmetic (the
tests hold the RTL to it, every output of every clock). One call of step() is one rising edge of
the divided clock with the reset released; every register takes the value that the RTL's
always_ff blocks give it on that edge, from the state before the edge.

  reset synchroniser  sync <- {sync[0], 1}; the other registers leave reset once sync[1] = 1 before
                      an edge, so the accumulators first move on the 3rd rising edge after rst_ni rises
  dither              d = lfsr[22];  lfsr <- {lfsr[21:0], ~(lfsr[22] ^ lfsr[17])}   (x^23 + x^18 + 1, XNOR)
  stage 1             lo1 + F_lo + d ;  hi1 + F_hi(z^-1) + cl1      (12-bit halves, the low carry registered)
  stage 2             lo2 + lo1      ;  hi2 + hi1 + cl2             (stage 1's residue from its register)
  stage 3             lo3 + lo2      ;  hi3 + hi2 + cl3
  carries             c_k = carry out of stage k's high half, delayed by 1, 2, 3 clocks in c_k_q
  network             y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3,  registered in y_q
  output              N = min(max(I + y_q, 21), 29);  P = N >> 2, S = N & 3, registered in p_q, s_q;
                      the ports show min(max(I, 21), 29) until p_q, s_q first load (out_run_q)

LATENCY: clocks from the first accumulator's low-half input (F's low half and the dither bit) to
P and S at the ports: 5 to y_q, one more to p_q, s_q.

Mean ratio: I + (F + mean d) / 2^24 with mean d = 1/2 (2^-25 of offset), noise shaped by (1 - z^-1)^3.
"""

M = 1 << 24                 # fractional word's modulus
HALF = 12                   # each accumulator is two 12-bit halves
HALF_MASK = (1 << HALF) - 1
LFSR_MASK = (1 << 23) - 1   # 23-bit dither register
N_MIN, N_MAX = 21, 29       # the counters' range: P 5..7, S 0..3, S < P
LATENCY = 6                 # clocks from stage 1's low-half input to P and S (5 to y_q, 1 to p_q, s_q)


def lfsr_next(q):
    """One shift of the dither LFSR (x^23 + x^18 + 1, Fibonacci, XNOR feedback)."""
    fb = 1 - (((q >> 22) ^ (q >> 17)) & 1)                    # ~(q[22] ^ q[17])
    return ((q << 1) | fb) & LFSR_MASK                         # q <- {q[21:0], fb}


class Mash:
    """The modulator after reset; step() is one rising edge of its clock with rst_ni high."""

    def __init__(self, int_word=24, frac_word=0x800000, seed=0):
        if not (isinstance(int_word, int) and 0 <= int_word < 32):
            raise ValueError(f"int_word {int_word!r}: the port int_i is five bits")
        if not (isinstance(frac_word, int) and 0 <= frac_word < M):
            raise ValueError(f"frac_word {frac_word!r}: the port frac_i is 24 bits")
        if not (isinstance(seed, int) and 0 <= seed < LFSR_MASK):
            raise ValueError(f"seed {seed!r}: 23 bits, not all ones (the XNOR LFSR's lock-up state)")
        self.int_word, self.frac_word, self.seed = int_word, frac_word, seed
        self.reset()

    def reset(self):
        """rst_ni low: every register at its reset value (the LFSR at its seed)."""
        self.sync = 0                                  # rst_sync_q, two flops
        self.lfsr = self.seed                          # lfsr_q
        self.lo = [0, 0, 0]                            # lo1_q lo2_q lo3_q
        self.cl = [0, 0, 0]                            # cl1_q cl2_q cl3_q
        self.hi = [0, 0, 0]                            # hi1_q hi2_q hi3_q
        self.frac_hi = 0                               # frac_hi_q
        self.cq = [[0, 0, 0], [0, 0, 0], [0, 0, 0]]    # c1_q c2_q c3_q: [0] one clock late, [1] two, [2] three
        self.y = 0                                     # y_q, -3..+4
        self.p, self.s = 0, 0                          # p_q s_q
        self.out_run = 0                               # out_run_q: the ports show p_q, s_q

    def out(self):
        """(P, S) as the outputs stand now: p_q, s_q once loaded, else the integer word held to 21..29."""
        if self.out_run:
            return self.p, self.s
        n = min(max(self.int_word, N_MIN), N_MAX)              # n_rst: y = 0
        return n >> 2, n & 3                                   # N = 4P + S

    def step(self):
        """One rising edge of the divided clock; returns (P, S) after it."""
        run = self.sync >> 1                                   # rst_run_n = sync[1], before the edge
        self.sync = ((self.sync << 1) | 1) & 3                 # sync <- {sync[0], 1}
        if not run:                                            # the other registers are still held in reset
            return self.out()
        f_lo, f_hi = self.frac_word & HALF_MASK, self.frac_word >> HALF
        lo, cl, hi, cq = self.lo, self.cl, self.hi, self.cq
        d = self.lfsr >> 22                                    # d = lfsr[22]
        slo = [lo[0] + f_lo + d,                               # stage 1 low:  X = F + d
               lo[1] + lo[0],                                  # stage 2 low:  R1, z^-1
               lo[2] + lo[1]]                                  # stage 3 low:  R2, z^-1
        shi = [hi[0] + self.frac_hi + cl[0],                   # stage 1 high: F's high half, one clock behind
               hi[1] + hi[0] + cl[1],                          # stage 2 high
               hi[2] + hi[1] + cl[2]]                          # stage 3 high
        c = [s >> HALF for s in shi]                           # c_k: carry out of the 24-bit stage k
        y = (cq[0][2]                                          # z^-2 C1 (c1_q[2])
             + cq[1][1] - cq[1][2]                             # z^-1 (1 - z^-1) C2
             + cq[2][0] - 2 * cq[2][1] + cq[2][2])             # (1 - z^-1)^2 C3
        self.lfsr = lfsr_next(self.lfsr)                       # lfsr <- {lfsr[21:0], ~(lfsr[22] ^ lfsr[17])}
        self.lo = [s & HALF_MASK for s in slo]                 # low halves
        self.cl = [s >> HALF for s in slo]                     # low halves' carries, into the high halves next
        self.hi = [s & HALF_MASK for s in shi]                 # high halves
        self.frac_hi = f_hi                                    # frac_hi_q <- frac_i[23:12]
        self.cq = [[c[k], cq[k][0], cq[k][1]] for k in range(3)]  # c_k_q <- {c_k_q[1:0], c_k}
        n = min(max(self.int_word + self.y, N_MIN), N_MAX)    # N = I + y_q, held to 21..29
        self.p, self.s = n >> 2, n & 3                         # p_q <- N[4:2], s_q <- N[1:0]
        self.out_run = 1                                       # out_run_q <- 1
        self.y = y                                             # y_q <- y_d
        return self.out()

    @property
    def dither(self):
        """The RTL's dither net: the bit the next edge adds at stage 1's LSB."""
        return self.lfsr >> 22


def sequence(int_word, frac_word, n, seed=0):
    """N_k = 4P + S after each of the first n rising edges after reset release (the first 8 at least: I,
    held to 21..29; what stage 1 takes on the third edge reaches the ports LATENCY edges later)."""
    if not (isinstance(n, int) and n >= 0):
        raise ValueError(f"n {n!r}: a whole count")
    mash = Mash(int_word, frac_word, seed)
    out = []
    for _ in range(n):
        p, s = mash.step()
        out.append(4 * p + s)                                  # N = 4P + S
    return out

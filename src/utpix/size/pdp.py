"""Normalised power-delay product of the paper's XOR (Naseri and Timarchi, "Low-Power and
Fast Full Adder by Exploring New XOR and XNOR Gates", Section III-A, Fig. 2(b)-(d)),
re-derived here from its Elmore delay and switched-capacitance power.

Notation (the paper's Eq. 1). Every width is a multiple of the minimum width:
k_i = W_i / W_min. A minimum nMOS has on-resistance R_min, so R_N2 = R_min / k_N2 and
R_N3 = R_min / k_N3. A minimum device has diffusion capacitance C_d and gate capacitance
C_g, both proportional to its width. a = k_N4 + k_P2 + k_P3 (the devices that hang their
drains on the output besides N2).

Transition AB = 10 -> 11, Fig. 2(d): the output discharges through N2 into node X and
through N3 from X to ground.

Step 1, the node capacitances. Node X carries the diffusions of N2 and N3:
    C_X   = C_d k_N2 + C_d k_N3 = C_d (k_N2 + k_N3).
The output carries the diffusions of N4, P2, P3 and N2:
    C_out = C_d (k_N4 + k_P2 + k_P3) + C_d k_N2 = C_d (a + k_N2).

Step 2, the Elmore delay (the paper's Eq. 2) of the RC ladder out -R_N2- X -R_N3- GND:
each capacitance times the resistance it shares with the path to ground,
    Td = C_out (R_N2 + R_N3) + C_X R_N3.
Substituting step 1 and R = R_min / k:
    C_out (R_N2 + R_N3) = C_d R_min (a + k_N2)(1/k_N2 + 1/k_N3)
                        = C_d R_min [a (1/k_N2 + 1/k_N3) + 1 + k_N2/k_N3]
    C_X R_N3            = C_d R_min (k_N2 + k_N3)/k_N3
                        = C_d R_min [k_N2/k_N3 + 1]
so  Td = C_d R_min [a (1/k_N2 + 1/k_N3) + 2 (1 + k_N2/k_N3)].

Step 3, the switched-capacitance power (the paper's Eq. 3, per unit of switching
frequency): every capacitance the transition switches, times VDD^2,
    P = VDD^2 [C_X + C_out + k_N3 C_g + k_P2 C_d + k_P3 C_g + k_N4 C_d]
(node X, the output, and the gate and drain terms the paper's Eq. 3 lists for the other
devices this transition switches: k_N3 C_g, k_P2 C_d, k_P3 C_g, k_N4 C_d).
With C_d = C_g = C (the paper's assumption):
    P = C VDD^2 [(k_N2 + k_N3) + (a + k_N2) + k_N3 + (k_P2 + k_P3 + k_N4)]
      = C VDD^2 [2 k_N2 + 2 k_N3 + 2a].

Step 4, normalise Td by C R_min and P by C VDD^2 and multiply:
    PDP_n = Td P / (C R_min * C VDD^2)
          = [a (1/k_N2 + 1/k_N3) + 2 (1 + k_N2/k_N3)] * 2 (k_N2 + k_N3 + a).

Step 5, a = 3 (P2, P3 and N4 at W_min, k = 1 each):
    PDP_n = [3 (1/k_N2 + 1/k_N3) + 2 (1 + k_N2/k_N3)] * (2 k_N2 + 2 k_N3 + 6),
which is the paper's Eq. 5. Its minimum on 1 <= k_N2, k_N3 <= 4 lies at k_N2 ~ 1.26,
k_N3 ~ 2.32 (PDP_n ~ 88.97): k_N3 > k_N2, so N3 has the larger input capacitance and
input A (which also drives the NOT gates) goes to N2, as the paper concludes.

`td` and `power` below are steps 1-3 with physical R_min, C_d, C_g, VDD (no assumption);
`pdp_direct` multiplies them; `pdp_n` is the closed form of step 4/5."""
from pathlib import Path

import numpy as np

A = 3.0
K_MIN, K_MAX = 1.0, 4.0


def td(k_n2, k_n3, k_n4=1.0, k_p2=1.0, k_p3=1.0, r_min=1.0, c_d=1.0):
    """Elmore delay of AB = 10 -> 11 (steps 1-2): C_out (R_N2 + R_N3) + C_X R_N3."""
    r_n2, r_n3 = r_min / np.asarray(k_n2, float), r_min / np.asarray(k_n3, float)
    c_x = c_d * k_n2 + c_d * k_n3
    c_out = c_d * (k_n4 + k_p2 + k_p3) + c_d * k_n2
    return c_out * (r_n2 + r_n3) + c_x * r_n3


def power(k_n2, k_n3, k_n4=1.0, k_p2=1.0, k_p3=1.0, c_d=1.0, c_g=1.0, vdd=1.0):
    """Switched-capacitance power of AB = 10 -> 11 (step 3), per unit frequency."""
    c_x = c_d * (k_n2 + k_n3)
    c_out = c_d * (k_n4 + k_p2 + k_p3 + k_n2)
    return (c_x + c_out + k_n3 * c_g + k_p2 * c_d + k_p3 * c_g + k_n4 * c_d) * vdd ** 2


def pdp_direct(k_n2, k_n3, r_min=1.0, c=1.0, vdd=1.0, a=A):
    """Td * P normalised by C R_min and C VDD^2, with P2, P3, N4 sharing a equally."""
    k = a / 3.0
    return (td(k_n2, k_n3, k, k, k, r_min, c) * power(k_n2, k_n3, k, k, k, c, c, vdd)
            / (c * r_min * c * vdd ** 2))


def pdp_n(k_n2, k_n3, a=A):
    """Closed form (step 4): [a (1/k2 + 1/k3) + 2 (1 + k2/k3)] * 2 (k2 + k3 + a)."""
    k2, k3 = np.asarray(k_n2, float), np.asarray(k_n3, float)
    return (a * (1 / k2 + 1 / k3) + 2 * (1 + k2 / k3)) * 2 * (k2 + k3 + a)


def grid(n=301, lo=K_MIN, hi=K_MAX, a=A):
    """(k_N2, k_N3, PDP_n) on an n x n grid over [lo, hi]^2 (k_N2 along axis 0)."""
    k = np.linspace(lo, hi, n)
    k2, k3 = np.meshgrid(k, k, indexing="ij")
    return k2, k3, pdp_n(k2, k3, a)


def grid_min(n=301, a=A):
    """(k_N2, k_N3, PDP_n) at the grid's minimum."""
    k2, k3, f = grid(n, a=a)
    i = np.unravel_index(np.argmin(f), f.shape)
    return float(k2[i]), float(k3[i]), float(f[i])


def plot(path, n=121, a=A):
    """The paper's Fig. 3: PDP_n over 1 <= k_N2, k_N3 <= 4, surface and contour."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k2, k3, f = grid(n, a=a)
    m2, m3, mf = grid_min(301, a=a)   # the fine grid for the minimum, the coarse one to draw
    fig = plt.figure(figsize=(11, 4.6))
    ax = fig.add_subplot(1, 2, 1, projection="3d")
    ax.plot_surface(k2, k3, f, cmap="viridis", linewidth=0, antialiased=True)
    ax.set_xlabel("$k_{N2}$")
    ax.set_ylabel("$k_{N3}$")
    ax.set_zlabel("$PDP_n$")
    ax.set_title(f"normalised PDP of the XOR, a = {a:g}")
    ax2 = fig.add_subplot(1, 2, 2)
    cs = ax2.contour(k2, k3, f, levels=24, cmap="viridis")
    ax2.clabel(cs, fontsize=7, fmt="%.0f")
    ax2.plot([m2], [m3], "r*", ms=12, label=f"min {mf:.2f} at ({m2:.2f}, {m3:.2f})")
    ax2.plot([1, 4], [1, 4], "k:", lw=0.8, label="$k_{N3} = k_{N2}$")
    ax2.set_xlabel("$k_{N2}$")
    ax2.set_ylabel("$k_{N3}$")
    ax2.set_aspect("equal")
    ax2.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path

# ============================================================================
# design.py                Resistor values of the ratio network
# ============================================================================
"""Design values of the reference network (spice/gadmora_refnet.sp).

The reference's divider ratios are a = R1/(R1+R2), b, the share of VB's swing
at comparator A's reference, and c, the sensor drive level as a share of VDD/2.
Here b and c each come from one resistor (R3, R5) against a parallel pair
(RNT, RNB and RT, RB) that holds the tap at VDD/2. The ramp current
comes from a separate chain X (RX1-RX2-RX2-RX1 between A's outputs) through
R7_DRAWN. Its level only scales T1 and T2: the R7 of the closed forms is the
resistance that would carry the same current from the drive level Vd.
"""

# sensor: C1 + C2 (farad)
C_TOTAL = 20e-12

# ratio resistors (ohm)
R1 = 400e3
R2 = 600e3
R3 = 2.1576e6
RNT = 821.7e3
RNB = 821.7e3
R5 = 1.0727e6
RT = 99.79e3
RB = 99.79e3
RX1 = 287.1e3
RX2 = 122.9e3
R7_DRAWN = 246.1e3

# lead network of comparator A (farad)
CL1 = 2.0e-12
CL2 = 0.4e-12
CP_AP = 0.45e-12


def parallel(*resistors):
    return 1.0 / sum(1.0 / r for r in resistors)


def divider_ratios(r1=R1, r2=R2, r3=R3, rnt=RNT, rnb=RNB, r5=R5, rt=RT, rb=RB):
    a = r1 / (r1 + r2)
    # R3 comes from VBB, so b is negative
    b = -parallel(rnt, rnb) / (parallel(rnt, rnb) + r3)
    held = parallel(rt, rb)
    c = held / (held + r5)
    return a, b, c


def k1_of(a, b, c):
    """K1 = VthA/Vd = (a + b)/((1 - a)·c), the reference's section 2."""
    return (a + b) / ((1 - a) * c)


A, B, C = divider_ratios()
K1 = k1_of(A, B, C)
X_OPEN = RX2 / (RX1 + RX2)
X_THEVENIN = parallel(RX1, RX1 + 2 * RX2)
R7 = (X_THEVENIN + R7_DRAWN) * C / X_OPEN

# switching level of comparator A and drive level, as shares of VDD
VTHA_PER_VDD = (A + B) / (1 - A) / 2
VD_PER_VDD = C / 2

# lead of comparator A on a ramp: R1·(a·CL1 − (1 − a)·(CL2 + Cp))
LEAD_S = R1 * (A * CL1 - (1 - A) * (CL2 + CP_AP))

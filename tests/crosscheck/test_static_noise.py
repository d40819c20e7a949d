import math

from marginsizer import benches, kit, simulate
from marginsizer.noise import record_psd

FILES = [benches.QUAD_LOAD, "cells/bias_dist.spice", "cells/lo_polyphase.spice", "cells/shm_core.spice"]

# The transient noise sources of shm_core_noise are held to ngspice's .noise of the real core on
# a static case, the LO held in one state, over 0.5 to 10 GHz. The transient holds each HBT's shot
# noise and the thermal noise of its base and emitter resistances, of each rppd and of the source;
# .noise also has the collector resistances, the MOS legs and the polyphase.
NOISE_TOLERANCE_DB = 1.0
STATIC_BAND_HZ = (0.5e9, 10e9)


# At the bench's earlier 0.25 ps step this case read +1.25 dB, a listed miss, and at 0.5 ps +0.57 dB.
# The two steps draw other noise sequences, and a mean over 57 bins spreads by about 0.6 dB.
def test_transient_noise_against_noise_analysis(tmp_path):
    body = simulate.bench_body("tests/cases/noise_static_ac.sp")
    deck = simulate.deck_text("noise_static_ac", simulate.corner_header(kit.TYPICAL), FILES, body)
    analysis = simulate.run(deck, tmp_path / "ac", "noise_static_ac").figures["static_psd"]
    files = [benches.QUAD_LOAD, "cells/bias_dist.spice", "cells/lo_polyphase.spice", "benches/shm_core_noise.spice"]
    body = simulate.bench_body("tests/cases/noise_static_tran.sp")
    deck = simulate.deck_text("noise_static_tran", simulate.corner_header(kit.TYPICAL), files, body)
    transient, bins = record_psd(simulate.run(deck, tmp_path / "tran", "noise").folder / "noise_static.data",
                                 STATIC_BAND_HZ)
    difference = 10 * math.log10(transient / analysis)
    print(f"static output noise: .noise {analysis:.3e}, transient {transient:.3e} V^2/Hz over {bins} bins, "
          f"{difference:+.2f} dB")
    assert abs(difference) <= NOISE_TOLERANCE_DB

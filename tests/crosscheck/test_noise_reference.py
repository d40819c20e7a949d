import math
import re

import numpy as np
import pytest

from marginsizer import simulate
from marginsizer.errors import InputError
from marginsizer.noise import band_psd
from marginsizer.wrdata import read_columns

# nf_dsb is the output noise over that of the RF source alone, so the source's own noise is its
# reference. We run the lines of the signed-off deck that draw the RF source, without the core,
# and hold each side's noise current to 4kT/R of 50 ohm at the run's temperature. The band covers
# the RF and every band the LO folds down, and its 8000 FFT bins put about 0.05 dB of spread on the mean.
SOURCE_LINES = ("rrp", "rrn", "vurp", "vurn", "brp", "brn")
SOURCE_OHM = 50.0
SOURCE_BAND_HZ = (0.5e9, 200e9)
SOURCE_TOLERANCE_DB = 0.5
BOLTZMANN = 1.380649e-23

CONTROL = """.control
let rrp_ohm = @rrp[resistance]
let rrn_ohm = @rrn[resistance]
print rrp_ohm rrn_ohm
save @brp[i] @brn[i]
tran 0.5p 40n 0 0.5p
linearize
let irp = @brp[i]
let irn = @brn[i]
set wr_singlescale
set wr_vecnames
wrdata source.data irp irn
.endc
"""


def source_deck(deck):
    """The RF source of the noise bench alone: the deck's options, temperature and parameters, and
    its source lines."""
    kept, lines, found = False, [], set()
    for line in deck.read_text().splitlines()[1:]:
        if line.startswith("+"):
            if kept:
                lines.append(line)
            continue
        fields = line.lower().split()
        kept = bool(fields) and (fields[0] in (".param", ".temp", ".option", ".options")
                                 or fields[0] in SOURCE_LINES)
        if kept:
            lines.append(line)
            found.add(fields[0])
    missing = [name for name in SOURCE_LINES if name not in found]
    if missing:
        raise InputError(deck, f"no {', '.join(missing)} in the noise bench's deck")
    return "noise bench's RF source alone\n" + "\n".join(lines) + "\n" + CONTROL + ".end\n"


def temperature_k(deck):
    values = set(re.findall(r"^\.temp\s+(\S+)\s*$", deck.read_text(), flags=re.M | re.I))
    if len(values) != 1:
        raise InputError(deck, f"{len(values)} temperatures in the deck, not one")
    return float(values.pop()) + 273.15


def source_noise(deck, workdir):
    """Each side's resistance and the mean PSD (A^2/Hz) of its noise current over the band."""
    run = simulate.run(source_deck(deck), workdir, "source")
    columns = read_columns(run.folder / "source.data")
    found = {}
    for side in ("rp", "rn"):
        if f"r{side}_ohm" not in run.figures or f"i{side}" not in columns:
            raise InputError(run.folder, f"the run gave no resistance or current of R{side}")
        psd, _ = band_psd(columns["time"], columns[f"i{side}"], *SOURCE_BAND_HZ)
        found[side] = (run.figures[f"r{side}_ohm"], psd)
    return found


def differences_db(deck, workdir):
    reference = 4 * BOLTZMANN * temperature_k(deck) / SOURCE_OHM
    found = source_noise(deck, workdir)
    for side, (ohm, psd) in found.items():
        print(f"R{side}: {ohm:g} ohm, {psd:.4e} A^2/Hz against 4kT/R {reference:.4e} A^2/Hz, "
              f"{10 * math.log10(psd / reference):+.2f} dB")
    assert all(ohm == pytest.approx(SOURCE_OHM, rel=1e-6) for ohm, _ in found.values())
    return np.array([10 * math.log10(psd / reference) for _, psd in found.values()])


@pytest.fixture(scope="module")
def noise_folder(mixer_run):
    return mixer_run.run_folder("noise", "typical")


def test_rf_source_noise_against_4ktr(noise_folder, tmp_path):
    assert np.all(np.abs(differences_db(noise_folder / "run.sp", tmp_path / "source")) <= SOURCE_TOLERANCE_DB)


def test_a_source_of_twice_the_noise_is_caught(noise_folder, tmp_path):
    # the bench's source noise taken over 25 ohm instead of 50, twice the noise that nf_dsb is referred to
    text = (noise_folder / "run.sp").read_text()
    planted = text.replace("source_noise={sqrt(4*1.380649e-23*300.15/50)}", "source_noise={sqrt(4*1.380649e-23*300.15/25)}")
    assert planted != text
    deck = tmp_path / "run.sp"
    deck.write_text(planted)
    assert np.all(np.abs(differences_db(deck, tmp_path / "source")) > SOURCE_TOLERANCE_DB)


DECK = """noise
.temp 27
.param source_noise=1e-11 unit_noise=1e6
Rrp rfp 0 50
Rrn rfn 0 50
Vurp urp 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Vurn urn 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Brp rfp 0 I=source_noise*v(urp)
Brn rfn 0 I=source_noise*v(urn)
Xdut rfp rfn shm_core_noise
.end
"""


def test_the_source_alone_keeps_the_deck_lines(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    text = source_deck(deck)
    assert "Xdut" not in text and ".param source_noise=1e-11 unit_noise=1e6\n" in text
    assert "Brn rfn 0 I=source_noise*v(urn)\n" in text
    assert temperature_k(deck) == pytest.approx(300.15)


@pytest.mark.parametrize("edit, message", [
    (("Brn rfn 0 I=source_noise*v(urn)\n", ""), "no brn"),
    (("Rrp rfp 0 50\n", ""), "no rrp"),
    ((".temp 27\n", ""), "0 temperatures"),
    ((".temp 27\n", ".temp 27\n.temp 85\n"), "2 temperatures"),
])
def test_a_deck_without_its_source_or_temperature_fails(tmp_path, edit, message):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace(*edit))
    with pytest.raises(InputError, match=message):
        temperature_k(deck)
        source_deck(deck)

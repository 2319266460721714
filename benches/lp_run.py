import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lp_function_post  # noqa: E402
import lp_iip3_post  # noqa: E402
import lp_powerup_post  # noqa: E402
from lp_trim import DECK as TRIM_DECK  # noqa: E402
from lp_trim import Bench, trim_codes  # noqa: E402
from lofnoise.ngspice import Session, SimulationError, environment, run_batch  # noqa: E402
from lofnoise.spectrum import SpectrumError  # noqa: E402
from lofnoise.trim import TrimError  # noqa: E402

# Each transient deck runs as written at mc 8 and bc 8; here it runs at the codes that the trim
# picks for the die, as a tester would set them.
POSTS = {"function": lp_function_post, "powerup": lp_powerup_post, "iip3": lp_iip3_post}
CODES = re.compile(r"^(\.param )mc=8 bc=8( .*)$", re.MULTILINE)
BOARD = ".include benches/board_lp.spice"
TOP = ".include spice/lofnoise_lp.spice"
TIMEOUT_S = 1800


def deck_at_codes(text, header, netlist, match_code, bias_code):
    if len(CODES.findall(text)) != 1 or text.count(BOARD) != 1 or text.count(TOP) != 1:
        raise SimulationError("the deck must hold one '.param mc=8 bc=8 ...' line and include the board and "
                              "the top level once each")
    text = CODES.sub(lambda found: f"{found.group(1)}mc={match_code} bc={bias_code}{found.group(2)}", text)
    text = text.replace(BOARD, f".include {header}\n.include {netlist}\n.include {ROOT}/benches/board_lp.spice")
    return text.replace(TOP, f".include {ROOT}/spice/lofnoise_lp.spice")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in POSTS:
        sys.exit(f"usage: lp_run.py {'|'.join(POSTS)}")
    name = sys.argv[1]
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    run_dir = Path(environment("SIGNOFF_DIR"))

    trim_deck = run_dir / "lp_trim.sp"
    trim_deck.write_text(TRIM_DECK.format(header=header, netlist=netlist, root=ROOT))
    with Session(trim_deck, run_dir, kit=True) as session:
        bias, match = trim_codes(Bench(session))
    print(f"bias_code = {bias.code}")
    print(f"match_code = {match.code}")

    text = (ROOT / "benches" / f"lp_{name}.sp").read_text()
    run_batch(deck_at_codes(text, header, netlist, match.code, bias.code), run_dir, kit=True, timeout=TIMEOUT_S)
    POSTS[name].main()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpectrumError, TrimError, ValueError) as error:
        sys.exit(f"lp_run: {error}")

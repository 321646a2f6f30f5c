from functools import partial
from pathlib import Path

from . import bias, cells, chain, energy, files
from .errors import PairedrailError

DECKS = {f"chain_{name}.sp": partial(chain.deck, name) for name in chain.FUNCTIONS}
DECKS |= {f"load_{name}.sp": partial(chain.load_deck, name) for name in chain.FUNCTIONS}
DECKS["bias.sp"] = bias.deck
DECKS["sizing/kit_mux2_energy.sp"] = energy.kit_deck


def run(args):
    out = Path(args.out_dir)
    if not out.is_dir():
        raise PairedrailError(f"folder {out} does not exist")
    built = [cells.function(name).name for name in args.cells] if args.cells else None
    texts = {name: make(bias.masters(built)) if name == "bias.sp" else make() for name, make in DECKS.items()}
    for name, text in texts.items():
        (out / name).parent.mkdir(exist_ok=True)
        files.replace(out / name, text)
        print(out / name)

import re
import shlex
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lna.toml"
# The drawn blocks' devices, which their extraction renumbers
DEVICE_OF_A_BLOCK = re.compile(r"@n\.xdut\.(xcore|xbuf)\.", flags=re.I)


def netlist_decks(config):
    """Every deck that runs on the bench's netlist: plain decks, those that run_deck takes with
    --core netlist, and those that the model runs."""
    decks = set()
    for bench in config["bench"]:
        if "deck" in bench:
            decks.add(ROOT / bench["deck"])
        for command in bench.get("command", "").split("&&"):
            words = shlex.split(command)
            if "run_deck.py" in " ".join(words) and "netlist" in words:
                decks.add(ROOT / next(word for word in words if word.endswith(".sp")))
            if words[1:3] == ["-m", "model"]:
                decks |= set((ROOT / "benches").glob("model_*.sp"))
                decks |= {ROOT / "benches" / f"{kind}_{mode}.sp" for kind in ("sp", "noise", "iip3") for mode in ("hg", "lp", "step")}
    return decks


class DeviceNameTest(unittest.TestCase):
    def test_no_deck_on_the_netlist_reads_a_device_of_a_drawn_block(self):
        decks = netlist_decks(tomllib.loads(CONFIG.read_text()))
        self.assertIn(ROOT / "benches" / "iip3_hg.sp", decks)
        self.assertIn(ROOT / "benches" / "iip3_lp.sp", decks)
        for deck in sorted(decks):
            lines = [line for line in deck.read_text().splitlines() if not line.lstrip().startswith("*")]
            found = [line for line in lines if DEVICE_OF_A_BLOCK.search(line)]
            with self.subTest(deck=deck.name):
                self.assertEqual(found, [])

    def test_the_finder_sees_a_device_read(self):
        self.assertTrue(DEVICE_OF_A_BLOCK.search("let isink = @n.xdut.xbuf.xm6.nsg13_lv_nmos[ids]"))
        self.assertFalse(DEVICE_OF_A_BLOCK.search("let vd = v(xdut.xcore.xpair.a1)"))


if __name__ == "__main__":
    unittest.main()

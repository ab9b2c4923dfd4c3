# -----------------------------------------------------------------------------
# setting.py   Corner setting of the model and loop benches
# -----------------------------------------------------------------------------
import os
import sys

from . import spice

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
               "SIGNOFF_CORNER")


class BenchError(RuntimeError):
    pass


class Setting:
    """Kit header, netlist, run folder, supply and corner that signoff hands a bench."""

    def __init__(self, root="", bench="model"):
        self.root = os.path.abspath(root or os.getcwd())
        self.bench = bench
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise BenchError("environment lacks " + ", ".join(missing))
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError("missing file " + path)
        if not os.path.isdir(self.folder):
            raise BenchError("missing run folder " + self.folder)
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD is not a number")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.seconds = {}
        self.cpu = {}

    def data(self, name):
        return os.path.join(self.folder, name)

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def prepare(self):
        """Files every deck of the run folder shares."""
        # parse as signoff's own decks do
        with open(self.data(".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(self.data("kit_cells.spice"), "w") as handle:
            handle.write(spice.kit_cells(KIT_CELLS))


def record_step(setting, name, wall, cpu):
    """Wall and CPU seconds of one step, printed as the figure NAME_s."""
    setting.seconds[name] = wall
    if hasattr(setting, "cpu"):
        setting.cpu[name] = cpu
    print("%s: %s %.1f s wall, %.1f s cpu" % (getattr(setting, "bench", "model"), name, wall, cpu),
          file=sys.stderr, flush=True)


def step_figures(setting):
    return [(name + "_s", "%.1f", wall) for name, wall in setting.seconds.items()]

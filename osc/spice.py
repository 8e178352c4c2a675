# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
COSIM = re.compile(r'sim_args=\["([^"]+)"\]')


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sign-off environment
# ----------------------------------------------------------------------------

def environment():
    """Run folder, header and netlist that signoff hands a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    folder, header, netlist = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SpiceError(f"missing file {path}")
    return folder, header, netlist


def write_spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = os.path.join(osdi, model)
        if not os.path.isfile(path):
            raise SpiceError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Deck assembly and run
# ----------------------------------------------------------------------------

def assemble(deck, root, header, netlist, params):
    """Deck text with the corner header, the cells and the given parameters.

    The deck's title line stays first. $ROOT is the project's root, as in
    the plain benches. Each parameter is typed into {name} wherever it
    stands alone, because control lines read no .param, and a number is
    given as a .param as well.
    """
    text = inline(deck, root)
    for name, value in params.items():
        text = text.replace("{" + name + "}", str(value))
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError(f"{deck}: no title line")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name} = {value}" for name, value in params.items()
             if isinstance(value, (int, float))]
    return "\n".join(head + lines[1:]) + "\n"


def inline(path, root, depth=0):
    """Text of path with $ROOT set and every .include under $ROOT inlined.

    An included file can hold $ROOT too (the logic image's path), which
    ngspice does not resolve, so such files are read in here.
    """
    if depth > 8:
        raise SpiceError(f"{path}: includes nested too deep")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.append(inline(os.path.join(root, words[1][len("$ROOT/"):]), root, depth + 1))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def link_cosim(text, folder):
    """Text with each d_cosim image replaced by a link in folder.

    ngspice lowercases the sim_args path of a model card that runs on to a
    continuation line, so a project under a path with capitals lost its
    logic. The link's name is lowercase and relative to the run folder.
    """
    def replace(match):
        target = os.path.abspath(match.group(1))
        if not os.path.isfile(target):
            raise SpiceError(f"missing co-simulation image {target}")
        link = os.path.join(folder, f"cosim_{len(links)}.vvp")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
        links.append(link)
        return f'sim_args=["./{os.path.basename(link)}"]'

    links = []
    return COSIM.sub(replace, text)


def run(deck, name, params, folder, header, netlist, root=None):
    """Runs one deck in folder and returns the figures it echoes as name = value."""
    root = root or os.getcwd()
    folder = os.path.abspath(folder)
    text = link_cosim(assemble(deck, root, header, netlist, params), folder)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    write_spiceinit(folder)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error:", "error:", "Simulation interrupted", "doAnalyses:",
                   "Unable to open input file", "mismatched XSPICE/co-simulator"):
        if marker in output:
            raise SpiceError(f"{name}: '{marker}' in {log}")
    return parse_figures(output, log)


def parse_figures(output, source):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{source}: unparsed figure line '{line.strip()}'") from None
    return figures


def need(figures, names, source):
    """Values of names, in order; a missing one fails."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{source}: no figure {', '.join(missing)}")
    values = [figures[name] for name in names]
    bad = [name for name, value in zip(names, values) if value != value or abs(value) == float("inf")]
    if bad:
        raise SpiceError(f"{source}: figure {', '.join(bad)} is not finite")
    return values

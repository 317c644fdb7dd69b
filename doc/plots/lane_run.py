import re
import sys
from io import BytesIO
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model.frontend import read_frontend  # noqa: E402
from simulation.waveform import MeasurementError  # noqa: E402

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class RunError(MeasurementError):
    pass


def figures(folder):
    """The `name = number` lines that a lane run printed to its command.log."""
    path = Path(folder) / "command.log"
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise RunError(f"{path}: {line.strip()!r} holds no number") from None
    return found


def required(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the lane run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def supply(folder):
    """Supply of the run's corner, from the header that sign-off wrote beside it."""
    path = Path(folder) / "header.spice"
    if not path.exists():
        raise RunError(f"{path} is missing")
    values = re.findall(r"^\.param vdd=([0-9.]+)\s*$", path.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"{path} sets vdd {len(values)} times, not once")
    return float(values[0])


def frontend(folder):
    """Channel name and values of the front-end file that the lane trained on."""
    paths = sorted((Path(folder) / "lane").glob("frontend_*.txt"))
    if len(paths) != 1:
        raise RunError(f"{folder}/lane holds {len(paths)} front-end files, not one")
    return paths[0].stem.removeprefix("frontend_"), read_frontend(paths[0])


def model_frontend(folder, channel):
    """Values of the front-end file that a model run wrote for one channel."""
    path = Path(folder) / "frontend" / f"frontend_{channel}.txt"
    if not path.exists():
        raise RunError(f"{path} is missing")
    return read_frontend(path)



def save(figure, path):
    """PNG with a 64-colour palette, which keeps a plot of many traces small."""
    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)

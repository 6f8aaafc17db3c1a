from pathlib import Path

import jinja2

from chavra import design, layout, trimcode

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# Magnitude pins of the trim from the least bit up, as the pass networks name them
MAGNITUDE_PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")


def render(chosen: dict) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    bits = chosen["trim"]["bits"]
    if bits > len(MAGNITUDE_PINS):
        raise design.DesignError(f"{chosen['source']}: key trim.bits: {bits} is more than the "
                                 f"{len(MAGNITUDE_PINS)} magnitude pins of the comparator")
    pins = dict(enumerate(MAGNITUDE_PINS))
    return environment.get_template("comparator.spice.j2").render(
        **chosen, units=list(range(1, 2 ** bits)), switches=trimcode.networks(bits, pins), junction=layout.junction)


def write(text: str, output: Path):
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

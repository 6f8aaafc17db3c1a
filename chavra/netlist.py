from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def render(chosen: dict) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("comparator.spice.j2").render(**chosen)


def write(text: str, output: Path):
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

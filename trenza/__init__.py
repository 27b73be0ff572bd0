from trenza.layout import Layout
from trenza.mag import read_mag, write_mag
from trenza.template import Template

__all__ = ["Layout", "Template", "read_mag", "write_mag"]

"""A pin: a shape on the pin datatype of a routing layer plus a label with the pin name on its label datatype."""
import gdstk

from .. import layers as L
from ..geom import Port, Primitive, rect
from ..rules import snap


def pin(name: str, x0_um: float, y0_um: float, x1_um: float, y1_um: float, layer: str = "met1") -> Primitive:
    """A pin over drawn metal that the caller already placed there; the label sits at the pin's centre."""
    if layer not in L.PIN_LAYERS:
        raise ValueError(f"pin {name!r}: no pin layer for {layer!r}; use one of {sorted(L.PIN_LAYERS)}")
    pin_layer, label_layer = L.PIN_LAYERS[layer]
    x, y = snap((x0_um + x1_um) / 2), snap((y0_um + y1_um) / 2)
    out = Primitive()
    out.polygons.append(rect(x0_um, y0_um, x1_um, y1_um, pin_layer))
    out.labels.append(gdstk.Label(name, (x, y), layer=label_layer[0], texttype=label_layer[1]))
    out.ports[name] = Port(name, x, y, L.DRAWING[layer])
    return out

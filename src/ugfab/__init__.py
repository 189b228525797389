"""ugfab: pitch-matched SKY130 eFPGA leaf cells from stick diagrams.

The library's steps as Python: `Stick` (a parsed stick file; `ugfab.stick.parse`,
`ugfab.stick.compile_stick`), `tile` (abutment arrays), `characterise` (Liberty per
corner), `probe` (the devices at every process corner; module `ugfab.probing`) and
`invert` (cold against hot per arc, edge and supply; module `ugfab.inversion`).
Attributes load on first use, so `import ugfab` stays light.
"""
__all__ = ["Stick", "tile", "characterise", "probe", "invert"]


def __getattr__(name):
    if name == "Stick":
        from .stick import Stick
        return Stick
    if name == "tile":
        from .arrays import tile
        return tile
    if name == "characterise":
        from .char import characterise
        return characterise
    if name == "probe":
        from .probing import probe
        return probe
    if name == "invert":
        from .inversion import invert
        return invert
    raise AttributeError(name)

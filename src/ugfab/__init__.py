"""ugfab: pitch-matched SKY130 eFPGA leaf cells from stick diagrams.

The library's steps as Python: `Stick` (a parsed stick file; `ugfab.stick.parse`,
`ugfab.stick.compile_stick`), `tile` (abutment arrays) and `characterise` (Liberty per
corner). Attributes load on first use, so `import ugfab` stays light.
"""
__all__ = ["Stick", "tile", "characterise"]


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
    raise AttributeError(name)

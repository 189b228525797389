# The stick format

A cell is one text file under `cells/`, e.g. `cells/tgmux2.stk`. It is a *virtual-grid*
stick diagram: the text says which layer runs where and what connects to what; the
compiler (`src/ugfab/stick.py`) places every polygon from two tables and nothing else:

- `cells/template.toml` — the site (0.46 x 2.72 um), the stick column pitch (0.115 um, a
  quarter site), the stick rows and their y, the diffusion bands, rails, wells, implants;
- `cells/rules.toml` — every width, spacing, enclosure and extension, each with the
  kit's rule ID.

`ugfab stick cells/tgmux2.stk` compiles it to `build/tgmux2/tgmux2.gds` and `.mag`, runs
Magic `drc(full)` on tap|cell|tap (and the kit's KLayout deck), extracts it and runs netgen
LVS against the cell's hdl21 schematic (`src/ugfab/netlist.py`).

## Lines and characters

The file is UTF-8. A line ends at `\n` (or `\r\n`) and nowhere else: a form feed, a
vertical tab, `\x1c`-`\x1e`, NEL (U+0085) or U+2028/U+2029 do not start a new line, so line
numbers are an editor's. Columns count characters of the line, from 1. Outside a comment a
line holds printable ASCII and tabs only: every name, number and grid symbol is ASCII, and
a look-alike (`²`, `３`, the Arabic-Indic `٤`, a no-break space, a right-to-left mark, a
combining accent, a control character) is an error at its column. A comment may hold
any text.

## Header

```
cell tgmux2                     # the cell's name (also its GDS/LEF/Liberty name)
sites 4                         # width in sites: the grid has 4*sites+1 columns, 0..16
kind core                       # core (nfet/pfet rows) or tap (well and substrate ties)
pin D0 input at 3 n1            # NAME input|output|inout at COLUMN ROW: the li1 wire
                                #   through that node is the pin
function Z = (S&D1) | (!S&D0)   # Liberty expression of an output over the inputs
complement SB S                 # SB is always driven as !S (a latch's Q/QB pair)
latch Q QB enable WE data D     # (cfg_latch) Q takes D while WE is high, holds while low
```

Supply pins are not declared: every cell has the rails `VPWR` and `VGND` (met1, from the
template); core cells also have the bulk pins `VPB` (nwell) and `VNB` (p-substrate).
`#` starts a comment anywhere.

`cell`, `sites` and `kind` are given once each, before the first plane; a second line of
one of them is an error even when it repeats the first word for word. `sites` is a whole
number >= 1 in ASCII digits, and comes before the pins.

`function OUT = EXPR` is given at most once per output; OUT must be an output pin and every
name in EXPR an input pin. EXPR is a Liberty expression in this grammar (the subset that
Liberty and Verilog readers read alike):

```
expr    := xor ('|' xor)*
xor     := and ('^' and)*          # '^' and '&' in one term need parentheses
and     := factor (['&'] factor)*  # a blank between two factors is AND
factor  := '!' factor | operand "'"*   # ' after an operand is NOT
operand := PIN | '0' | '1' | '(' expr ')'
```

The Liberty manual (and `ugfab.boolexpr`, the one reader of functions) binds `^` tighter than `&`, C and Verilog the
other way round, so `A ^ B & C` is refused: write `A ^ (B & C)` or `(A ^ B) & C`. `(` and `!` nest at most
`boolexpr.MAX_NESTING` (50) deep. An unbalanced parenthesis, a doubled or dangling operator, an empty
operand or `()` is an error at its column.

`complement PIN OTHER` says PIN is always !OTHER; both are input pins, they differ, and a
pin stands in at most one `complement` line.

`latch Q QB enable EN data D` makes the cell a level-sensitive latch (Liberty's
`latch ("IQ","IQN") { enable : "EN"; data_in : "D"; }`): output Q is the stored bit,
which takes input D while input EN is high and holds while EN is low, and output QB is
always !Q. The four pins differ, Q and QB have no `function`, and the line is given at
most once. A second data input that is always !D (a differential write) is declared with
`complement DB D`.

## Planes

Four planes follow the header, in any order, each introduced by `plane NAME`: `diff`,
`poly`, `li1`, `met1`. A plane lists **every row of the template, top to bottom**
(`vpwr t2 p2 p1 g n1 t1 vgnd`), one line each: the row name, spaces, then exactly
`4*sites+1` grid characters. The grid must start at the same text column on every line of
a plane. Column `i` lies at x = 0.115 i um; row y comes from the template.

Between two row lines an indented **connector line** may stand; a `|` in it joins the
node above to the node below (a vertical wire). Horizontally adjacent nodes of one plane
are always joined (at 0.115 um they would overlap anyway); nodes three columns apart are
separate wires.

| plane | symbol | meaning |
|---|---|---|
| diff | `n` `p` | n-/p-diffusion of a transistor row. A run of one symbol in a row is a strip: x from its first to last column, widened by licon/2 + `licon.5c`; y is the template band `n` or `p` (nfet W 0.65, pfet W 1.00). |
| diff | `N` `P` | n-tap / p-tap (tap cells only), band `N` / `P`, widened by licon/2 + `licon.7`. |
| poly | `\|` `-` `+` | poly wire (`poly.1a` wide). Where poly crosses a strip it is a gate; a gate's loose end runs on past the band by `poly.8`. Poly must cross a strip vertically. |
| li1 | `\|` `-` `+` | li1 wire (`li.1` wide). |
| li1 | `x` | li1 with a licon down to what lies under it: a strip (diffusion contact) or poly (gate contact, with a poly pad by `licon.8`/`licon.8a` and the template's npc band). li1 runs on past the cut by `li.5` on two opposite sides; the compiler adds it along the wire. |
| met1 | `\|` `-` `+` | met1 wire (`met1.1` wide). |
| met1 | `x` | met1 with an mcon down to the li1 node under it, padded by `met1.4`/`met1.5`. |
| any | `.` | nothing |

`|`, `-` and `+` mean the same to the compiler (a node of that layer); they are there for
the reader. Connector lines take only `|` and `.`.

## Errors

A malformed file stops the compiler before any output is written, with one line naming
the file, line and column, the cell (`?` before its `cell` line) and the broken rule, and
exit code 2:

```
ugfab: cells/x.stk:32:9: cell x: plane li1: symbol 'q' unknown (allowed: +-.x|)
ugfab: cells/x.stk:32:9: cell x: licon with no diffusion, tap or poly under it
```

Design-rule faults the stick cannot see (a spacing, an area) are found by Magic's
`drc(full)`; `ugfab stick` maps every error box back to the nearest node of the plane the
rule belongs to and prints it in the same `file:line:col: cell: rule` form, then exits 1.

A step after parsing that fails (Magic, netgen, the DRC of tap|cell|tap) is one line on
stderr and exit 1, and leaves no output: every step writes into a hidden sibling of the
output folder (`build/.tgmux2.<random>`), which replaces the output folder only when all
have succeeded. After a failure the sibling is removed and an older output folder stays as
it was. (The scripts and logs in the folder name the sibling they ran in.) A run whose
checks find faults has not failed: it keeps its folder, the evidence, and exits 1.

## Example: tgmux2 (four sites)

```
plane li1
vpwr  .................
t2    ..+-----------+..
      ..|||.........|..
p2    ..+x+..x...x..|..
      .......|...|..|..
p1    ..++...x...+..|..
      ..||...|......|..
g     ..+x..+|..x...|..
      .......|......|..
n1    ...x...x...x..|..
      ...|.......|..|..
t1    ...+.......+--+..
vgnd  .................
```

Column 7 is Z (contacts on both diffusions, joined through the gate row, where it spreads
to column 6); the `x` at column 3 of row `g` is the SB gate contact and the one at column
10 the S gate contact, on S's poly drawn out to it; D1 runs from its p-contact at column
3 over track t2, down column 14 and back along t1 to its n-contact at column 11. Its
p-contact spreads over columns 2-4 and runs on up, so that SB's li1 can climb from the
contact to row p1.

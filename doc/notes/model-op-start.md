# Operating point of the oscillator decks at 125 C

## Cause

The oscillator runs for the loop model take the tt and ff models to 125 C, outside the corners that the oscillator bench runs. At tt and 125 C every transient of the oscillator deck (bias, oscillator, coil and first divider) printed `Error: ... out of range for cosh` while ngspice found its operating point, and sign-off voids a run with any ngspice error. The message comes from the substrate-voltage term of the kit's res_high_po model, a tanh whose derivative overflows when the plain Newton iteration at the start of the operating point throws a node to tens of kilovolts. The point that ngspice settles on afterwards is sound. The error needs all three of bias, oscillator and divider, and went away when any one of them was left out.

## Fix

The model's decks set `.option noopiter`, so ngspice skips the plain Newton iteration and goes straight to gmin stepping. Raising `itl1` or the number of gmin steps did not help.

| Operating point at tt, 125 C (oscillator deck) | cosh errors |
|---|---|
| default options | 1 a run |
| `.option gminsteps=20` | 3 |
| `.option itl1=500` | 1 |
| `.option noopiter` | 0 |

The oscillator bench itself still uses the default options, so the same crossing run through it (`signoff sim signoff/ocotillo.toml osc --corner tt --at temp=125`) is voided by this error.

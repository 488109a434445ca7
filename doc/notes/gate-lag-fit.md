# Follower gate lag fit

The model fits the response of the follower gates to X, (GN + GP)/2 over X from an AC run, to a lead-lag with a share k that passes at once and a time constant tau for the rest. The first fit solved H - 1 = s k tau - s tau H by least squares over 10 MHz to 10 GHz and returned a negative tau at tt.

## Cause

Each row of that form grows with frequency, so the top decade decided the fit, where H sits flat at 0.67 to 0.70 and carries no information about tau. The response also starts at 1.07 rather than 1 at 1 MHz on the NMOS side, which the form cannot hold.

## Fix

The fit now scans tau on a logarithmic grid from 0.1 ns to 100 ns and, for each tau, solves H = a/(1 + s tau) + b s tau/(1 + s tau) for a and b by least squares, keeping the tau with the least residual. k is b/a, so the low-frequency gain drops out. At tt on the extracted core, with the AC runs then at -1 uA (a scratch run of the model's decks), it gave k = 0.66 and tau = 3.5 ns, which matches the response's drop from 1.04 at 16 MHz to 0.68 at 250 MHz. The AC runs have since moved to zero input (note on the model at the slow corners). The model bench refuses a tau outside that grid or a share outside 0 to 1.05.

Each figure of this note was run on the project as it stood when the figure was committed: f7410b3 for the failure and bf0f129 for the fix.

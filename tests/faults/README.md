Deliberate test bugs: patches that a fault entry or a test applies to a copy of the project, never to the checkout.

| Patch | Bug | Reported by `make check-layout` as |
|---|---|---|
| guard_ring_gap.patch | a gap in the tap, li and met1 of every ring's right side | open tap ring |
| ringed_array_no_bridge.patch | no met1 bridge from B to the ring in a ringed array | not joined to the ring |

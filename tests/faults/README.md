Deliberate test bugs: patches that a fault entry or a test applies to a copy of the project, never to the checkout.

"""The referee: the library's written views compared with simulations by code of its own.

It reads what a user gets (the Liberty files as written, the extracted netlists) and simulates
them with ngspice and the kit's models by decks it writes itself.  Of idleringbench it imports
only the process runner (idleringbench.tools); none of the code whose results it judges
(tests/test_referee.py checks the imports).
"""

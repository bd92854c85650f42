Calibration controller in d_cosim: port vectors
===============================================

1. Failure
----------

The first wrapper of the controller gave d_cosim one input vector of 17 bits and
one output vector of 79 bits. The shared library did not compile. vlnggen turns
each Verilator port into a ``VL_DATA`` entry, and a port wider than 64 bits is
declared by Verilator as ``VL_OUTW`` with an extra word count, which the macro
does not accept. The shim also selects bits with ``1 << index`` on a 32-bit
``int``, so a 33 to 64 bit port would compile and then drive the wrong bits.

2. Fix
------

The outputs are split into three vectors of at most 32 bits (``dout0`` of 27
bits, ``dout1`` and ``dout2`` of 26 bits). Verilator lists ports of the same
width class in declaration order, so the concatenation
``{done, half, short, zero, trim[74:0]}`` is kept. In every d_cosim port list
the most significant bit of each vector comes first.

The table below gives the order of the d_cosim port lists in
``benches/cal_cosim.sp``.

========  =============================================================
List      Order
========  =============================================================
Inputs    ``rst_n``, ``clk``, ``cmp[14]`` .. ``cmp[0]``
Outputs   ``done``, ``half``, ``short``, ``zero``, ``trim[74]`` .. ``trim[0]``
========  =============================================================

vlnggen also names its library after the first argument that ends in ``.v``.
With ``.sv`` sources it writes a file called ``.so`` in the build folder, which
the ``cosim`` target renames to ``eucwin_cal_cosim.so``.

Tool notes met while building WEIPA
===================================

ngspice d_cosim with Verilator (vlnggen)
----------------------------------------
- The shim that ``ngspice vlnggen`` builds maps the k-th node of the XSPICE instance to bit
  (width - 1 - k) of a vector port, inputs and outputs alike. A first try of the controller wrapper with
  node k taken as bit k read every input into the wrong bit and the controller never left reset (seen in a
  scratch deck: DOUT stayed 0 with the inputs held). Fix: rtl/weipa_ctrl_cosim.sv reverses both vectors
  with a streaming operator, so the deck lists nodes in the order the wrapper's comment gives.
- vlnggen names its library after the first argument that ends in ``.v``; given only ``.sv`` files it
  writes a hidden ``.so``. The Makefile copies the wrapper to ``weipa_ctrl_cosim.v`` and passes ``-sv``.

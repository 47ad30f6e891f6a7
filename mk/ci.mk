# sign-off verdict gate
GATE = $(PY) -m itasc.gate --timeout-minutes 50 --log build/signoff/gate.log --

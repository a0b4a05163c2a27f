The generated tables and plots (electrical, tuning, varactor, noise, calibration, amplitude, power, area, logic) were written by ``tools/datasheet.py /tmp/ci/build/signoff --varactor build/datasheet/varactor --name 'CI run of commit 78c0fa9, 2026-12-25'`` from the signoff run in /tmp/ci/build/signoff (CI run of commit 78c0fa9, 2026-12-25). The varactor sweep was read from build/datasheet/varactor.

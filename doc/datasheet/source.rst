The generated tables and plots (electrical, tuning, varactor, noise, calibration, power, area, logic) were written by ``tools/datasheet.py /tmp/ci6/build/signoff --varactor build/datasheet/varactor --name 'CI run'`` from the signoff run in /tmp/ci6/build/signoff (CI run). The varactor sweep was read from build/datasheet/varactor.

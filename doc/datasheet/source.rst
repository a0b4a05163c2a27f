The generated tables and plots (electrical, tuning, varactor, noise, power, area) were written by ``tools/datasheet.py /tmp/ci2/build/signoff --name 'CI run' --varactor build/work/datasheet/varactor --only electrical,tuning,varactor,noise,power,area`` from the signoff run in /tmp/ci2/build/signoff (CI run). The varactor sweep was read from build/work/datasheet/varactor.

cd /ci && bash -e -o pipefail -c 'true'
